// ============================================================================
// stages.hpp : the steps of one cell's characterisation
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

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
// The fit without its files: the model, the report text and, for the tau
// cell, the tau record that stage_fit writes to build/work/tau.json.
struct CellFit {
    nlohmann::json model;
    std::string report;
    nlohmann::json tau;
};
CellFit fit_cell(const Workspace& ws, const std::string& cell, const std::string& tau_cell, const std::string& design);
// unseen-point decks, then the gate's verdict; true once every run is read
bool stage_unseen(const Workspace& ws, const std::string& cell);
void stage_predict(const Workspace& ws, const std::string& cell, const std::vector<std::string>& options);
void stage_liberty(const Workspace& ws, const std::string& cell, const std::string& corner,
                   const std::string& command);
// time-step study: decks of one cell, and the report over the cells given
void stage_timestep(const Workspace& ws, const std::string& cell);
void stage_timestep_report(const Workspace& ws, const std::vector<std::string>& cells);
// window check: decks of one cell (true once read), and the verdict over the
// cells given (true when every place is within the time-step share)
bool stage_windows(const Workspace& ws, const std::string& cell);
bool stage_windows_report(const Workspace& ws, const std::vector<std::string>& cells);
// design study: every design of every cell fitted from its own surface state
// and compared at the gate's unseen points; true once every run is read
bool stage_design_study(const Workspace& ws, const std::vector<std::string>& cells, const std::string& tau_cell);
// CI stage costs of the fixed CI sample from its runs and of the committed
// cells from their recognition, written to reports/ci_cost.txt; arguments
// are [--design NAME] CELL..., and the result is true when the budgets fit
// the CI time with their margin
bool stage_cost(const Workspace& ws, const std::vector<std::string>& arguments, const std::string& command);
// slow3s candidate Liberty and points of one cell under build/work/CELL/,
// after slow not faster against its tt file
void stage_liberty_slow3s(const Workspace& ws, const std::string& cell, const std::string& command);
// build/work/CELL/slow3s plus suffix
std::string slow3s_candidate(const Workspace& ws, const std::string& cell, const std::string& suffix);
// slow3s playback and sigma check of one cell; true once every run is read
bool stage_playback(const Workspace& ws, const std::string& cell);
bool stage_sigma(const Workspace& ws, const std::string& cell);
// The whole-cell rule of slow3s: a group that misses playback or the sigma
// check takes its cell out, listed in signoff/pending; otherwise the
// candidate and its points go to build/cells/slow3s/.
void stage_slow3s_use(const Workspace& ws, const std::string& cell);
// every committed slow3s file against direct ngspice at its recorded points;
// true once every run is read
bool stage_committed_points(const Workspace& ws);
// SHA-256 of reports/factor_table.json
std::string factor_table_digest(const Workspace& ws);
void stage_merge(const std::string& output, const std::string& library_name,
                 const std::vector<std::string>& inputs, const std::string& command);

}  // namespace approxeffort
