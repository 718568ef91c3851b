// ============================================================================
// lef.hpp : cell area from a LEF macro
// ============================================================================
#pragma once

#include <string>

namespace approxeffort {

// Width times height of the SIZE statement inside MACRO cell, in um2.
double read_lef_area_um2(const std::string& lef_path, const std::string& cell);

}  // namespace approxeffort
