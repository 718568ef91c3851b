// ============================================================================
// stage_factor_mapping.hpp : factor mapping check on the threshold bench
// ============================================================================
#pragma once

#include "app/workspace.hpp"

namespace approxeffort {

// Writes the mapping deck and build/work/factor-mapping.runs. Returns 3 while
// the run is missing; once it is read, writes the report and the verdict file
// and returns 0 on a pass and 1 on a fail.
int stage_factor_mapping(const Workspace& ws);

}  // namespace approxeffort
