// ============================================================================
// stages.hpp : the steps of one cell's characterisation
// ============================================================================
#pragma once

#include <string>

#include "app/workspace.hpp"

namespace approxeffort {

// Each stage writes its decks and a run list under build/work/CELL/, or reads
// the finished runs and writes the next state file.
void stage_truth(const Workspace& ws, const std::string& cell);
void stage_recognise(const Workspace& ws, const std::string& cell);
void stage_vth(const Workspace& ws);
void stage_factors(const Workspace& ws, const std::string& committed, bool write);
void stage_pincap(const Workspace& ws, const std::string& cell);
// true when every group's index is settled and no run is left
bool stage_sweep(const Workspace& ws, const std::string& cell, int max_rounds);
void stage_design(const Workspace& ws, const std::string& cell);
void stage_fit(const Workspace& ws, const std::string& cell, const std::string& tau_cell);
void stage_liberty(const Workspace& ws, const std::string& cell, const std::string& corner,
                   const std::string& command);
void stage_merge(const std::string& output, const std::string& library_name,
                 const std::vector<std::string>& inputs, const std::string& command);

}  // namespace approxeffort
