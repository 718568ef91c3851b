// ============================================================================
// transient_count.hpp : surrogate transients against brute-force Monte Carlo
// ============================================================================
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace approxeffort {

constexpr int brute_force_samples = 100;

// A pass runs one transient per output edge, each from its DC state.
constexpr int transients_per_pass = 2;

// One recorded deck: blocks of points x slews x loads passes, each pass
// giving both output edges of one table entry. The deck's kind is that of
// its first block, "sweep" for the nominal sweep.
struct DeckCount {
    std::string hash, kind;
    std::size_t group = 0, state = 0;
    long transients = 0;
    long sweep = 0, design = 0, shift = 0;   // transients by kind
};

// Reads one deck record of a stage file. A record that lacks a field, holds
// a field of the wrong type, no block, an empty or unordered axis, a point
// without four coordinates, a kind of another stage, or a group or state
// outside recognition throws.
DeckCount read_deck_count(const nlohmann::json& record, const std::string& stage,
                          const std::vector<std::size_t>& states_per_group);

// Transients of one group state. The surrogate runs every state in the
// nominal sweep and only the design states in the design and the shift
// check. The brute force runs every state of the group at every sample and
// every written table entry, because no state of the group's sense can be
// ruled out as slowest at a sample without the surrogate's nominal sweep.
struct StateCount {
    std::size_t group = 0, state = 0;
    bool design_state = false;
    std::size_t slews = 0, loads = 0;   // written index
    long sweep = 0, design = 0, shift = 0, brute_force = 0;
    long surrogate() const { return sweep + design + shift; }
};

struct CellCount {
    int samples = brute_force_samples;
    std::vector<StateCount> states;   // group order, then state order
    std::size_t sweep_decks = 0, surface_decks = 0;

    long sweep() const;
    long design() const;
    long shift() const;
    long surrogate() const;
    long brute_force() const;
    // the brute force restricted to the design states, which assumes that a
    // state slowest nowhere at nominal stays so at every sample
    long brute_force_design_states() const;
};

// Brute force over surrogate; throws when the surrogate count is not positive.
double count_ratio(long brute_force, long surrogate);

// Counts a cell from its sweep.json and surface-DESIGN.json. Both must be
// settled and agree with recognition on the groups. A deck recorded twice
// under one hash runs once and is counted once; two records of one hash that
// differ throw.
CellCount count_transients(const nlohmann::json& sweep, const nlohmann::json& surface,
                           const std::vector<std::size_t>& states_per_group, int samples = brute_force_samples);

// Report lines: one table row per group state, a cell total and the ratio of
// a brute force on the design states alone.
std::vector<std::string> transient_count_lines(const CellCount& count, const std::vector<std::string>& group_labels,
                                               const std::vector<std::vector<std::string>>& state_labels);

}  // namespace approxeffort
