// ============================================================================
// transient_report.hpp : transient counts of one cell for its report
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "cell/recognise.hpp"

namespace approxeffort {

// The count table of a cell from its sweep.json and surface-DESIGN.json,
// labelled by recognition's groups and side states.
std::vector<std::string> transient_count_report(const Recognition& recognition, const nlohmann::json& sweep,
                                                const nlohmann::json& surface);

}  // namespace approxeffort
