// ============================================================================
// stages.hpp : the steps of one cell's characterisation
// ============================================================================
#pragma once

#include <string>
#include <vector>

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
// Design runs on the sub-grid and the shift check; true when every group's
// sub-grid is settled and no run is left.
bool stage_surface(const Workspace& ws, const std::string& cell, const std::string& design, int max_rounds);
void stage_fit(const Workspace& ws, const std::string& cell, const std::string& tau_cell, const std::string& design);
// unseen-point decks, then the gate's verdict; true once every run is read
bool stage_unseen(const Workspace& ws, const std::string& cell);
void stage_predict(const Workspace& ws, const std::string& cell, const std::vector<std::string>& options);
void stage_liberty(const Workspace& ws, const std::string& cell, const std::string& corner,
                   const std::string& command);
// time-step study: decks of one cell, and the report over the cells given
void stage_timestep(const Workspace& ws, const std::string& cell);
void stage_timestep_report(const Workspace& ws, const std::vector<std::string>& cells);
void stage_merge(const std::string& output, const std::string& library_name,
                 const std::vector<std::string>& inputs, const std::string& command);

}  // namespace approxeffort
