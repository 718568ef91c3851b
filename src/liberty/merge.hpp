// ============================================================================
// merge.hpp : join per-cell libraries into one library
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace approxeffort {

// Every text must be a whole library with the same header; library names and
// comments are ignored. The result holds the header once, the union of the
// lu_table_template groups and every cell. A duplicate cell, a differing
// header or two templates of one name with different contents throw.
std::string merge_libraries(const std::vector<std::string>& texts, const std::string& library_name,
                            const std::vector<std::string>& comments);

}  // namespace approxeffort
