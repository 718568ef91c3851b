// ============================================================================
// stage_coverage.hpp : arc coverage of the written libraries
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "app/workspace.hpp"

namespace approxeffort {

// Compares the timing groups of every library file given with the cells'
// recognition in build/work/CELL/recognition.json and with the slow3s miss
// rows of signoff/pending, prints the report, and returns true when there is
// no fault. A file, recognition or pending list that cannot be read is a fault.
bool stage_coverage(const Workspace& ws, const std::vector<std::string>& tt_files,
                    const std::vector<std::string>& slow3s_files);

// the command form: --tt LIB... --slow3s LIB...
bool stage_coverage(const Workspace& ws, const std::vector<std::string>& arguments);

}  // namespace approxeffort
