// ============================================================================
// test_fit_states.cpp : tests of the slowest side state
// ============================================================================
#include <algorithm>
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

#include "fit/states.hpp"

using namespace approxeffort;

namespace {

const Grid grid{{0.01, 0.5}, {0.001, 0.05}};

Table2 table(std::vector<std::vector<double>> values) { return Table2{grid, std::move(values)}; }

// the transition of each state differs from its delay so a mixup shows
StateResult state(const std::string& label, std::vector<std::vector<double>> rise,
                  std::vector<std::vector<double>> fall, double transition_offset) {
    auto shifted = [transition_offset](std::vector<std::vector<double>> values) {
        for (auto& row : values)
            for (auto& value : row)
                value += transition_offset;
        return values;
    };
    return StateResult{label, {table(rise), table(shifted(rise))}, {table(fall), table(shifted(fall))}};
}

// A is slowest at [0][0] and [1][1] on rise, B elsewhere; fall reverses it
std::vector<StateResult> two_states() {
    return {state("A", {{0.30, 0.10}, {0.20, 0.90}}, {{0.10, 0.50}, {0.60, 0.20}}, 1.0),
            state("B", {{0.20, 0.40}, {0.50, 0.80}}, {{0.20, 0.40}, {0.50, 0.30}}, 2.0)};
}

}  // namespace

TEST(FitStates, TwoStatesSlowestPerEntry) {
    const Slowest slowest = slowest_state(two_states());
    EXPECT_EQ(slowest.rise_state, (std::vector<std::vector<int>>{{0, 1}, {1, 0}}));
    EXPECT_EQ(slowest.fall_state, (std::vector<std::vector<int>>{{1, 0}, {0, 1}}));
    EXPECT_EQ(slowest.rise.delay.values, (std::vector<std::vector<double>>{{0.30, 0.40}, {0.50, 0.90}}));
    EXPECT_EQ(slowest.fall.delay.values, (std::vector<std::vector<double>>{{0.20, 0.50}, {0.60, 0.30}}));
}

TEST(FitStates, TwoStatesReversedOrder) {
    auto states = two_states();
    std::reverse(states.begin(), states.end());
    const Slowest slowest = slowest_state(states);
    EXPECT_EQ(slowest.rise_state, (std::vector<std::vector<int>>{{1, 0}, {0, 1}}));
    EXPECT_EQ(slowest.fall_state, (std::vector<std::vector<int>>{{0, 1}, {1, 0}}));
    EXPECT_EQ(slowest.rise.delay.values, (std::vector<std::vector<double>>{{0.30, 0.40}, {0.50, 0.90}}));
    EXPECT_EQ(slowest.fall.delay.values, (std::vector<std::vector<double>>{{0.20, 0.50}, {0.60, 0.30}}));
}

TEST(FitStates, TransitionComesFromTheSlowestState) {
    // B has the larger transition everywhere but A wins rise delay at [0][0]
    const Slowest slowest = slowest_state(two_states());
    EXPECT_DOUBLE_EQ(slowest.rise.transition.values[0][0], 1.30);
    EXPECT_DOUBLE_EQ(slowest.rise.transition.values[0][1], 2.40);
    EXPECT_DOUBLE_EQ(slowest.fall.transition.values[1][0], 1.60);
    EXPECT_EQ(slowest.rise.transition.grid, grid);
}

TEST(FitStates, ThreeStatesEachWinsSomewhere) {
    const std::vector<StateResult> states = {
        state("A", {{0.9, 0.1}, {0.1, 0.1}}, {{0.1, 0.1}, {0.1, 0.7}}, 1.0),
        state("B", {{0.5, 0.8}, {0.2, 0.2}}, {{0.2, 0.2}, {0.6, 0.2}}, 2.0),
        state("C", {{0.4, 0.7}, {0.3, 0.3}}, {{0.3, 0.3}, {0.3, 0.3}}, 3.0)};
    const Slowest slowest = slowest_state(states);
    EXPECT_EQ(slowest.rise_state, (std::vector<std::vector<int>>{{0, 1}, {2, 2}}));
    EXPECT_EQ(slowest.fall_state, (std::vector<std::vector<int>>{{2, 2}, {1, 0}}));
    EXPECT_DOUBLE_EQ(slowest.rise.transition.values[1][0], 3.3);
    EXPECT_EQ(states_used(slowest), (std::vector<int>{0, 1, 2}));

    // reversed list: indices count from the other end
    const std::vector<StateResult> reversed(states.rbegin(), states.rend());
    const Slowest again = slowest_state(reversed);
    EXPECT_EQ(again.rise_state, (std::vector<std::vector<int>>{{2, 1}, {0, 0}}));
    EXPECT_EQ(again.fall_state, (std::vector<std::vector<int>>{{0, 0}, {1, 2}}));
    EXPECT_EQ(again.rise.delay.values, slowest.rise.delay.values);
    EXPECT_EQ(again.fall.transition.values, slowest.fall.transition.values);
}

TEST(FitStates, TieKeepsLowerIndex) {
    const std::vector<StateResult> states = {state("A", {{0.5, 0.5}, {0.5, 0.5}}, {{0.5, 0.5}, {0.5, 0.5}}, 1.0),
                                             state("B", {{0.5, 0.5}, {0.5, 0.5}}, {{0.5, 0.5}, {0.5, 0.5}}, 2.0)};
    const Slowest slowest = slowest_state(states);
    EXPECT_EQ(slowest.rise_state, (std::vector<std::vector<int>>{{0, 0}, {0, 0}}));
    EXPECT_DOUBLE_EQ(slowest.fall.transition.values[1][1], 1.5);
    EXPECT_EQ(states_used(slowest), (std::vector<int>{0}));
}

TEST(FitStates, SingleStateIsItself) {
    const auto states = two_states();
    const Slowest slowest = slowest_state({states[1]});
    EXPECT_EQ(slowest.rise.delay.values, states[1].rise.delay.values);
    EXPECT_EQ(states_used(slowest), (std::vector<int>{0}));
}

TEST(FitStates, EmptyListThrows) { EXPECT_THROW(slowest_state({}), std::invalid_argument); }

TEST(FitStates, DifferentGridThrows) {
    auto states = two_states();
    states[1].fall.transition.grid.loads_pf[1] = 0.06;
    EXPECT_THROW(slowest_state(states), std::invalid_argument);
}

TEST(FitStates, GarbledTableThrows) {
    auto states = two_states();
    states[1].rise.delay.values[1].pop_back();
    EXPECT_THROW(slowest_state(states), std::invalid_argument);
}
