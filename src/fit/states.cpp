// ============================================================================
// states.cpp : slowest side state of a timing group
// ============================================================================
#include "fit/states.hpp"

#include <set>
#include <stdexcept>

namespace approxeffort {

namespace {

void check_tables(const StateResult& state, const Grid& grid) {
    const std::pair<const char*, const Table2*> tables[] = {
        {"rise delay", &state.rise.delay},
        {"rise transition", &state.rise.transition},
        {"fall delay", &state.fall.delay},
        {"fall transition", &state.fall.transition},
    };
    for (const auto& [name, table] : tables) {
        try {
            table->validate();
        } catch (const std::invalid_argument& error) {
            throw std::invalid_argument("state '" + state.label + "' " + name + ": " + error.what());
        }
        if (table->grid != grid)
            throw std::invalid_argument("state '" + state.label + "' " + name +
                                        " is not on the grid of the first state");
    }
}

EdgeTables pick(const std::vector<StateResult>& states, EdgeTables StateResult::*edge,
                std::vector<std::vector<int>>& chosen) {
    const Grid& grid = (states.front().*edge).delay.grid;
    EdgeTables result = states.front().*edge;
    chosen.assign(grid.slews_ns.size(), std::vector<int>(grid.loads_pf.size(), 0));

    for (std::size_t k = 1; k < states.size(); ++k) {
        const EdgeTables& candidate = states[k].*edge;
        for (std::size_t s = 0; s < grid.slews_ns.size(); ++s)
            for (std::size_t l = 0; l < grid.loads_pf.size(); ++l) {
                if (!(candidate.delay.values[s][l] > result.delay.values[s][l]))
                    continue;
                result.delay.values[s][l] = candidate.delay.values[s][l];
                result.transition.values[s][l] = candidate.transition.values[s][l];
                chosen[s][l] = static_cast<int>(k);
            }
    }
    return result;
}

}  // namespace

Slowest slowest_state(const std::vector<StateResult>& states) {
    if (states.empty())
        throw std::invalid_argument("slowest state needs at least one side state, got none");

    const Grid& grid = states.front().rise.delay.grid;
    for (const auto& state : states)
        check_tables(state, grid);

    Slowest slowest;
    slowest.rise = pick(states, &StateResult::rise, slowest.rise_state);
    slowest.fall = pick(states, &StateResult::fall, slowest.fall_state);
    return slowest;
}

std::vector<int> states_used(const Slowest& slowest) {
    std::set<int> used;
    for (const auto* chosen : {&slowest.rise_state, &slowest.fall_state})
        for (const auto& row : *chosen)
            used.insert(row.begin(), row.end());
    return {used.begin(), used.end()};
}

}  // namespace approxeffort
