// ============================================================================
// transient_report.hpp : transient counts of one cell for its report
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "app/workspace.hpp"
#include "cell/recognise.hpp"

namespace approxeffort {

// The count table of a cell from its sweep.json and surface-DESIGN.json,
// labelled by recognition's groups and side states.
std::vector<std::string> transient_count_report(const Recognition& recognition, const nlohmann::json& sweep,
                                                const nlohmann::json& surface);

// deck records of one step
struct StepRecords {
    std::string step;
    std::vector<nlohmann::json> decks;
};

// Decks, transients and the model-load share of each step from the cpu.txt of
// its decks. The model load is the CPU of the device bench's deck, which loads
// the same models for every cell and runs only DC sweeps of two devices. A
// missing cpu.txt throws.
std::vector<std::string> step_load_report(const Workspace& ws, const std::vector<StepRecords>& steps);

}  // namespace approxeffort
