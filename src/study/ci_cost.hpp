// ============================================================================
// ci_cost.hpp : CI stage times from run counts and measured rates
// ============================================================================
#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

#include "spice/arc_deck.hpp"

namespace approxeffort {

// ============================================================================
// measured times
// ============================================================================

// One cpu.txt: user, system and elapsed seconds ('%U %S %e' of /usr/bin/time).
struct CpuTimes {
    double user_s = 0, system_s = 0, elapsed_s = 0;
    double cpu_s() const { return user_s + system_s; }
};

// GNU time writes a note line ahead of the figures when the command exits
// non-zero or is killed by a signal, so the figures are read from the last
// line. An empty file, any other line ahead of them, or a last line that is
// not three non-negative numbers throws.
CpuTimes read_cpu_times(std::istream& in, const std::string& name);

// A missing or unreadable file throws.
CpuTimes read_cpu_file(const std::string& path);

// ============================================================================
// rates
// ============================================================================

struct TimedDeck {
    std::string hash, cell, kind;
    long transients = 0;
    double cpu_s = 0;
};

constexpr int least_decks_per_cell = 2;

struct CellRate {
    double per_transient_s = 0;
    int decks = 0;
    long transients = 0;
    double cpu_s = 0;
};

// Mean residual of the decks of one kind, measured minus fitted.
struct KindResidual {
    int decks = 0;
    double mean_s = 0, worst_s = 0;
};

// Every deck loads the same kit models, so one load is shared by all decks,
// and each cell has its own CPU per transient:
//   CPU of a deck = load + transients x rate of its cell,
// fitted by least squares over every deck.
struct RateFit {
    double load_s = 0;
    std::map<std::string, CellRate> cells;
    std::map<std::string, KindResidual> kinds;
    double rms_residual_s = 0;
    int decks = 0;
    std::string run;   // SHA-256 of the sorted deck hashes, one a line

    // throws for a cell without a rate
    const CellRate& rate(const std::string& cell) const;
};

// Throws when a deck has no transients or a negative CPU time, a hash is
// given twice, a cell has fewer than least_decks_per_cell decks, the decks
// leave the load and the rates undetermined, or the fitted load or a rate is
// not positive.
RateFit fit_rates(const std::vector<TimedDeck>& decks);

// ============================================================================
// stages and budgets
// ============================================================================

// One line of a stage. A simulated part is costed from its counts, a
// measured part carries the CPU and elapsed time of a named run.
struct CostPart {
    std::string name, cell, basis;
    long transients = 0, decks = 0;
    double cpu_s = 0;
    double longest_deck_s = 0;   // simulated parts
    double elapsed_s = 0;        // measured parts
    bool measured = false;
};

// CPU of decks that each load the models once and run their transients at
// one rate; the longest deck holds longest_transients.
CostPart simulated_part(const std::string& name, const std::string& cell, const std::string& basis, long transients,
                        long decks, long longest_transients, double rate_s, double load_s);
// decks already run, each with its measured CPU, sharing the cores
CostPart recorded_part(const std::string& name, const std::string& cell, const std::string& basis,
                       const std::vector<double>& deck_cpu_s);
// a step of a named run, with its own elapsed time
CostPart measured_part(const std::string& name, const std::string& basis, double cpu_s, double elapsed_s);

struct CostStage {
    std::string name;
    std::vector<CostPart> parts;
    int budget_min = 0;
    // When set, the simulated parts of one name form a step, and the steps
    // run one after another, each ending with its longest deck.
    bool steps_in_turn = false;

    long transients() const;
    long decks() const;
    double cpu_s() const;
    // The measured parts take their own elapsed time. The simulated parts
    // share the cores, and no stage or step ends before its longest deck.
    double wall_s(int cores) const;
};

struct CostPlan {
    std::vector<CostStage> stages;
    int cores = 2;
    int total_min = 60;
    int least_margin_min = 5;
    double headroom = 0.25;
    int margin_min = 0;
    bool fits = false;
};

// Each stage's budget is its wall time plus the headroom, rounded up to whole
// minutes and at least one. The margin is what the budgets leave of the
// total, and the plan fits when the margin is at least least_margin_min.
// A stage with no part, fewer than one core, or a negative headroom throws.
CostPlan plan_budgets(std::vector<CostStage> stages, int cores, int total_min, int least_margin_min, double headroom);

// the stage with the greatest wall time; ties keep the earlier stage
std::size_t slowest_stage(const CostPlan& plan);

// Model-load share of parts that run decks: decks x load over their CPU.
// Parts without decks are left out, and none left gives a negative share.
double load_share(const std::vector<CostPart>& parts, double load_s);

// one table per stage with the load share of each part that runs decks,
// then the summary of budgets
std::vector<std::string> cost_lines(const CostPlan& plan, double load_s);

// ============================================================================
// deck rule
// ============================================================================

// One block of a step: factor points over a product of slews and loads.
struct BlockShape {
    std::size_t points = 0, slews = 0, loads = 0;
};

// One step of one group state as the deck writer splits it: its blocks in
// decks of at most max_passes passes, two transients a pass.
struct StepCount {
    long passes = 0, transients = 0, decks = 0;
    long longest = 0;   // transients of the fullest deck
};

// A step without blocks, or a block without passes, throws.
StepCount step_count(const std::vector<BlockShape>& blocks, std::size_t max_passes = deck_pass_limit);

// ============================================================================
// window check
// ============================================================================

// One deck per group on its slowest state: a fixed block, whose settling is
// window_reference_settle times the fixed rule, and a windowed block, each at
// the window check's points and places.
struct WindowCount {
    StepCount step;
    long fixed_transients = 0, windowed_transients = 0;
};
WindowCount window_count();

// CPU a transient of a fixed-window pass, the mean over decks that hold only
// fixed-window blocks of CPU / transients. The model load is left in, because
// these short decks cannot part it from the transients, so the figure bounds
// the rate from above. No deck, a deck without transients, or a figure that
// is not positive throws.
double fixed_window_rate(const std::vector<TimedDeck>& fixed_decks);

// ============================================================================
// later checks
// ============================================================================

// Counts per design state of the checks that phases 3 to 7 add to the third
// stage, each a step of its own. The checks are not built yet, so every
// figure is an estimate. Each table (delay and transition of each edge) has
// its own slow point, and the bench runs both edges in every pass:
//   slow3s playback    four points at every sub-grid node and gate position
//   slow3s sigma       the nominal and eight axial points at two entries
//   Monte Carlo        100 samples at three entries
struct LaterCounts {
    StepCount playback, sigma, monte_carlo;
};

constexpr std::size_t tables_per_group = 4;
constexpr std::size_t sigma_points = 9;
constexpr std::size_t sigma_entries = 2;
constexpr std::size_t monte_carlo_samples = 100;
constexpr std::size_t monte_carlo_entries = 3;
constexpr std::size_t committed_entries = 4;

// Throws for fewer than 4 sub-grid nodes or a negative count of positions.
LaterCounts later_counts(long sub_grid_nodes, long gate_positions);

// Committed points of one group of a cell outside the sample, in the side
// state recorded as slowest: each table's point at committed_entries entries.
StepCount committed_count();

// A cell outside the sample has no measured rate, and the long fixed window
// of its committed points grows with the load. It is priced as the sample
// cell whose largest kit load is nearest its own on a log scale; a tie takes
// the larger load. No candidate, or a load that is not positive, throws.
std::size_t nearest_load_range(double largest_load_pf, const std::vector<double>& sample_largest_loads_pf);

// ============================================================================
// sample and chains
// ============================================================================

// The CI sample is fixed, and every other characterised cell is built
// outside CI and judged from its committed files. Short names, in report
// order.
const std::vector<std::string>& ci_sample();
const std::vector<std::string>& committed_cells();

// Throws unless cells are exactly the CI sample, in any order.
void check_ci_sample(const std::vector<std::string>& cells);

struct ChainCircuit {
    std::string name;
    std::vector<std::string> cells;   // short names
};

// series bufinv_8, a21oi_1, inv_1; reconvergent bufinv_8 and inv_1 into a21oi_1
const std::vector<ChainCircuit>& chain_circuits();

// Throws naming the first member that is not in the sample.
void check_chain_members(const ChainCircuit& circuit, const std::vector<std::string>& sample);

// One circuit's step: monte_carlo_samples draws with independent factors,
// the same with shared ones, and one nominal timed path, both edges a pass.
StepCount chain_count();

}  // namespace approxeffort
