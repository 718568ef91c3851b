// ============================================================================
// stage_read.hpp : OpenSTA and Yosys read the written libraries
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "app/workspace.hpp"

namespace approxeffort {

// OpenSTA and Yosys read every file; prints one line per file and tool,
// returns true when all are clean. Logs go to build/work/read/.
bool stage_read_check(const Workspace& ws, const std::vector<std::string>& files);

}  // namespace approxeffort
