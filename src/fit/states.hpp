// ============================================================================
// states.hpp : slowest side state of a timing group
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "common/table.hpp"

namespace approxeffort {

struct EdgeTables {
    Table2 delay, transition;
};

// rise and fall name the output edge
struct StateResult {
    std::string label;
    EdgeTables rise, fall;
};

struct Slowest {
    EdgeTables rise, fall;
    std::vector<std::vector<int>> rise_state, fall_state;  // index of chosen state per entry
};

// Takes the state of greatest delay at each entry and edge, with the
// transition of that same state. Ties keep the lower state index. Every
// state must share one grid.
Slowest slowest_state(const std::vector<StateResult>& states);

// sorted indices of the states chosen at any entry of either edge
std::vector<int> states_used(const Slowest& slowest);

}  // namespace approxeffort
