// ============================================================================
// flow.hpp : helpers shared by the flow steps
// ============================================================================
#pragma once

#include <array>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "app/transient_report.hpp"
#include "app/workspace.hpp"
#include "check/unseen.hpp"
#include "common/text.hpp"
#include "cell/recognise.hpp"
#include "fit/states.hpp"
#include "common/table.hpp"
#include "liberty/writer.hpp"
#include "spice/arc_deck.hpp"
#include "spice/device_deck.hpp"
#include "spice/sweep_plan.hpp"

namespace approxeffort {

// labels
std::string group_label(const TimingGroup& group);
std::string state_label(const SideState& state);

// stage state
Recognition load_recognition(const Workspace& ws, const std::string& cell);
FactorTable load_factors(const Workspace& ws);
ArcBench make_bench(const std::string& cell, const TimingGroup& group, const SideState& state);
// Edge times of one state from its fixed-window decks on the kit index; a
// failed or missing pass throws.
EdgeTimes nominal_edges(const Workspace& ws, const Subcircuit& sub, const ArcBench& base, const FactorTable& factors,
                        const nlohmann::json& decks, std::size_t group, std::size_t state, const Grid& kit);
nlohmann::json edges_json(const EdgeTimes& edges);
// the sweep's windowed decks, which alone give table values
nlohmann::json windowed_decks(const nlohmann::json& sweep);
EdgeTimes edges_from(const nlohmann::json& value);
// Windows the bench's passes from the nominal sweep's edge times of the group
// and state, read from build/work/CELL/sweep.json.
void apply_windows(const Workspace& ws, const std::string& cell, std::size_t group, std::size_t state,
                   ArcBench& bench);
PinCapBench pincap_bench(const Workspace& ws, const std::string& cell, const Recognition& recognition);

// tables
std::size_t position(const std::vector<double>& axis, double value);
Table2 empty_table(const Grid& grid);
StateResult empty_state(const Grid& grid, const std::string& label);
Table2 pick(const Table2& refined, const Grid& index);
Grid refined_grid(const Grid& index);

// Fills one state's tables, in ns, from the nominal-point passes of every deck
// of the list that belongs to the group and state. A failed row at a needed
// place stops with the deck and the row.
void fill_state(const Workspace& ws, const Subcircuit& sub, const ArcBench& base, const FactorTable& factors,
                const nlohmann::json& decks, int group_index, int state_index, StateResult& state);

// tables of every state of a group on its settled index, nominal point
std::vector<StateResult> nominal_states(const Workspace& ws, const Subcircuit& sub, const std::string& cell,
                                        const TimingGroup& group, std::size_t g, const nlohmann::json& sweep,
                                        const FactorTable& factors, Grid& index);

// text
const char* edge_of(const std::string& table);
const char* quantity_of(const std::string& table);

// Liberty cell of a model: inputs and area from the model and the kit, every
// timing group's tables from table_of(group, table name)
CellModel liberty_cell(const Workspace& ws, const std::string& cell, const nlohmann::json& model,
                       const Recognition& recognition,
                       const std::function<Table(const nlohmann::json&, const char*)>& table_of);

// keys of signoff/pending rows that start with prefix
std::set<std::string> pending_keys(const std::string& path, const std::string& prefix);

}  // namespace approxeffort

namespace approxeffort {

// four figures of one pass, ns
struct Figures {
    double rise_delay = 0, rise_transition = 0, fall_delay = 0, fall_transition = 0;
    double of(int table) const;   // 0 cell_rise, 1 rise_transition, 2 cell_fall, 3 fall_transition
};

inline const char* table_names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// one comparison of table q, in table_names order, at a place
GateSample table_sample(const std::string& group, int table, const Coded& x, const GatePosition& position,
                        double predicted_ns, double direct_ns);

// The end of a gate's report: decks and model loads of its steps, the worst
// error per group and edge, and the verdict line under its name.
std::string gate_report_tail(const Workspace& ws, const std::vector<StepRecords>& steps, const GateVerdict& verdict,
                             const std::string& name);

// Every pass of a set of decks of one state, looked up by factor point, slew
// and load. A failed or missing pass throws when it is asked for, with its
// deck and the simulator's messages.
class RunValues {
public:
    // every pass of the deck, or of its blocks of one kind when kind is given
    void add_deck(const Workspace& ws, const Subcircuit& sub, const ArcBench& base, const FactorTable& factors,
                  const nlohmann::json& deck, const std::string& kind = "");
    const Figures& at(const std::array<double, 4>& x, double slew_ns, double load_pf) const;

private:
    struct Entry {
        bool ok = false;
        Figures figures;
        std::string failure;
    };
    std::map<std::string, Entry> entries_;
    std::string label_;
};

// Slowest state at one place: the state of greatest delay on each output
// edge, with that state's transition. Ties keep the earlier state.
Figures slowest_of(const std::vector<RunValues>& states, const std::array<double, 4>& x, double slew_ns,
                   double load_pf);

// One block of a step: the kind of its passes and their bench.
struct StepBlock {
    std::string kind;
    ArcBench bench;
};

// Writes a step's blocks of one group and state as decks of at most
// deck_pass_limit passes and returns the record of each deck: its hash,
// group, state and blocks, each with its kind, points, slews and loads.
std::vector<nlohmann::json> emit_step_decks(const Workspace& ws, const Subcircuit& sub, const FactorTable& factors,
                                            std::size_t group, int state, const std::vector<StepBlock>& blocks);

// The decks of one step: every record, the hashes sorted, those without
// results sorted and unique, and a digest of all hashes.
struct DeckSet {
    nlohmann::json records = nlohmann::json::array();
    std::vector<std::string> hashes, missing;
    std::string run;

    void add(const Workspace& ws, const std::vector<nlohmann::json>& deck_records);
    // sorts the lists and sets the digest once every deck is added
    void finish();
};

// Slew and load spans already recorded for one group and state in blocks of
// one kind.
std::vector<DeckSpan> covered_spans(const nlohmann::json& decks, std::size_t group, std::size_t state,
                                    const std::string& kind);

// Benches of a recorded deck's blocks, for reading its results.
std::vector<ArcBench> recorded_blocks(const ArcBench& base, const nlohmann::json& deck);

}  // namespace approxeffort

namespace approxeffort {

// surface stage state of one cell and design
std::string surface_path(const Workspace& ws, const std::string& cell, const std::string& design);

// the time-step study's worst shift share, from reports/time_step.json
double time_step_shift_share(const Workspace& ws);

// runs of the given states of one group, from every recorded deck of the
// group, or from its blocks of one kind when kind is given
std::vector<RunValues> state_runs(const Workspace& ws, const Subcircuit& sub, const std::string& cell,
                                  const TimingGroup& group, std::size_t g, const std::vector<int>& states,
                                  const FactorTable& factors, const nlohmann::json& decks,
                                  const std::string& kind = "");

}  // namespace approxeffort
