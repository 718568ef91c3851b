// ============================================================================
// test_study_ci_cost.cpp : tests of the CI stage costs
// ============================================================================
#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "study/ci_cost.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

CpuTimes times_of(const std::string& text) {
    std::istringstream in(text);
    return read_cpu_times(in, "cpu.txt");
}

std::string hash_of(int number) { return "deck" + std::to_string(number); }

// decks of an exact model: load 4.5 s, inv 0.1 s and buf 0.4 s a transient
std::vector<TimedDeck> exact_decks() {
    std::vector<TimedDeck> decks;
    int number = 0;
    for (long transients : {169L, 1225L, 378L}) decks.push_back({hash_of(++number), "inv", "design", transients, 4.5 + 0.1 * transients});
    for (long transients : {78L, 1225L}) decks.push_back({hash_of(++number), "buf", "sweep", transients, 4.5 + 0.4 * transients});
    return decks;
}

// Two decks at each of 10 and 20 transients: the fit passes through the
// means, 5 s and 8 s, so the load is 2 s, the rate 0.3 s and the residuals
// are +1, -1, -3 and +3.
std::vector<TimedDeck> residual_decks() {
    return {{"a1", "cell", "x", 10, 6.0}, {"a2", "cell", "y", 10, 4.0}, {"a3", "cell", "x", 20, 5.0}, {"a4", "cell", "y", 20, 11.0}};
}

CostStage stage_of(const std::string& name, std::vector<CostPart> parts) {
    CostStage stage;
    stage.name = name;
    stage.parts = std::move(parts);
    return stage;
}

bool holds(const std::vector<std::string>& lines, const std::string& part) {
    return std::any_of(lines.begin(), lines.end(), [&](const std::string& line) { return line.find(part) != std::string::npos; });
}

}  // namespace

// ============================================================================
// cpu.txt
// ============================================================================

TEST(FitCiCost, CpuTimesOfOneLine) {
    const CpuTimes times = times_of("24.01 1.24 25.54\n");
    EXPECT_DOUBLE_EQ(times.user_s, 24.01);
    EXPECT_DOUBLE_EQ(times.system_s, 1.24);
    EXPECT_DOUBLE_EQ(times.elapsed_s, 25.54);
    EXPECT_DOUBLE_EQ(times.cpu_s(), 25.25);
}

TEST(FitCiCost, CpuTimesAfterANoteLine) {
    const CpuTimes times = read_cpu_file(std::string(PROJECT_ROOT) + "/tests/cases/fit/cpu_note.txt");
    EXPECT_DOUBLE_EQ(times.user_s, 12.40);
    EXPECT_DOUBLE_EQ(times.elapsed_s, 13.20);
    EXPECT_DOUBLE_EQ(times_of("Command terminated by signal 9\n1.0 0.5 2.0\n").cpu_s(), 1.5);
}

TEST(FitCiCost, MissingCpuFileFails) {
    expect_throw_with([] { read_cpu_file(std::string(PROJECT_ROOT) + "/tests/cases/fit/no_such_cpu.txt"); }, "missing");
}

TEST(FitCiCost, GarbledCpuTimesFail) {
    for (const char* text : {"", "\n\n", "24.01 1.24\n", "24.01 1.24 25.54 3\n", "24.01 x 25.54\n",
                             "-0.01 1.24 25.54\n", "0:24.01 1.24 25.54\n", "ngspice: error\n24.01 1.24 25.54\n",
                             "24.01 1.24 25.54\nCommand exited with non-zero status 1\n", "inf 1 2\n"})
        EXPECT_NE(message_of([&] { times_of(text); }), "") << "'" << text << "'";
}

TEST(FitCiCost, ZeroTimesAreRead) {
    EXPECT_DOUBLE_EQ(times_of("0.00 0.00 0.00\n").cpu_s(), 0.0);
}

// ============================================================================
// rate fit
// ============================================================================

TEST(FitCiCost, ExactModelIsRecovered) {
    const RateFit fit = fit_rates(exact_decks());
    EXPECT_NEAR(fit.load_s, 4.5, 1e-9);
    EXPECT_NEAR(fit.rate("inv").per_transient_s, 0.1, 1e-12);
    EXPECT_NEAR(fit.rate("buf").per_transient_s, 0.4, 1e-12);
    EXPECT_EQ(fit.rate("inv").decks, 3);
    EXPECT_EQ(fit.rate("buf").transients, 1303);
    EXPECT_NEAR(fit.rms_residual_s, 0.0, 1e-9);
    EXPECT_EQ(fit.decks, 5);
    EXPECT_EQ(fit.run.size(), 64u);
    expect_throw_with([&] { fit.rate("nand"); }, "no measured rate for nand");
}

TEST(FitCiCost, RunDigestDoesNotDependOnOrder) {
    std::vector<TimedDeck> decks = exact_decks();
    const std::string forward = fit_rates(decks).run;
    std::reverse(decks.begin(), decks.end());
    EXPECT_EQ(fit_rates(decks).run, forward);
}

TEST(FitCiCost, LeastDecksPerCell) {
    std::vector<TimedDeck> decks = exact_decks();
    decks.pop_back();   // buf keeps one deck
    expect_throw_with([&] { fit_rates(decks); }, "buf has 1 timed deck");
    decks.push_back({"extra", "buf", "shift", 400, 4.5 + 0.4 * 400});
    EXPECT_NEAR(fit_rates(decks).rate("buf").per_transient_s, 0.4, 1e-12);
}

TEST(FitCiCost, UndeterminedLoadFails) {
    // every cell's decks hold one count, so the load and the rates trade off
    const std::vector<TimedDeck> flat = {{"a", "inv", "design", 10, 5.5}, {"b", "inv", "design", 10, 5.6},
                                         {"c", "buf", "design", 20, 12.5}, {"d", "buf", "design", 20, 12.4}};
    expect_throw_with([&] { fit_rates(flat); }, "do not fix");
    std::vector<TimedDeck> apart = flat;
    apart[1].transients = 11;
    EXPECT_NO_THROW(fit_rates(apart));
}

TEST(FitCiCost, LoadJustPastZeroFails) {
    // 0.1 s a transient with a load of -0.01 s, then +0.01 s
    const std::vector<TimedDeck> below = {{"a", "inv", "design", 10, 0.99}, {"b", "inv", "design", 20, 1.99}};
    expect_throw_with([&] { fit_rates(below); }, "model load");
    const std::vector<TimedDeck> above = {{"a", "inv", "design", 10, 1.01}, {"b", "inv", "design", 20, 2.01}};
    EXPECT_NEAR(fit_rates(above).load_s, 0.01, 1e-9);
}

TEST(FitCiCost, RateJustPastZeroFails) {
    // -0.01 s a transient, then +0.01 s
    const std::vector<TimedDeck> falling = {{"a", "inv", "design", 10, 5.0}, {"b", "inv", "design", 20, 4.9}};
    expect_throw_with([&] { fit_rates(falling); }, "rate of inv");
    const std::vector<TimedDeck> rising = {{"a", "inv", "design", 10, 5.0}, {"b", "inv", "design", 20, 5.1}};
    EXPECT_NEAR(fit_rates(rising).rate("inv").per_transient_s, 0.01, 1e-12);
}

TEST(FitCiCost, BadDecksFail) {
    std::vector<TimedDeck> decks = exact_decks();
    decks[0].transients = 0;
    expect_throw_with([&] { fit_rates(decks); }, "no transients");
    decks = exact_decks();
    decks[0].cpu_s = -1;
    expect_throw_with([&] { fit_rates(decks); }, "no valid CPU time");
    decks = exact_decks();
    decks[1].hash = decks[0].hash;
    expect_throw_with([&] { fit_rates(decks); }, "timed twice");
    expect_throw_with([] { fit_rates({}); }, "no timed decks");
}

TEST(FitCiCost, ResidualsByKindInBothOrders) {
    std::vector<TimedDeck> decks = residual_decks();
    for (int order = 0; order < 2; ++order) {
        const RateFit fit = fit_rates(decks);
        EXPECT_NEAR(fit.load_s, 2.0, 1e-9);
        EXPECT_NEAR(fit.rate("cell").per_transient_s, 0.3, 1e-12);
        EXPECT_NEAR(fit.kinds.at("x").worst_s, -3.0, 1e-9);
        EXPECT_NEAR(fit.kinds.at("x").mean_s, -1.0, 1e-9);
        EXPECT_NEAR(fit.kinds.at("y").worst_s, 3.0, 1e-9);
        EXPECT_NEAR(fit.kinds.at("y").mean_s, 1.0, 1e-9);
        EXPECT_EQ(fit.kinds.at("x").decks, 2);
        EXPECT_NEAR(fit.rms_residual_s, std::sqrt(5.0), 1e-9);
        std::reverse(decks.begin(), decks.end());
    }
}

// ============================================================================
// parts and stages
// ============================================================================

TEST(FitCiCost, SimulatedPart) {
    const CostPart part = simulated_part("design", "inv", "recorded", 1500, 3, 1225, 0.1, 4.5);
    EXPECT_DOUBLE_EQ(part.cpu_s, 3 * 4.5 + 150.0);
    EXPECT_DOUBLE_EQ(part.longest_deck_s, 4.5 + 122.5);
    EXPECT_FALSE(part.measured);
    EXPECT_NE(message_of([] { simulated_part("design", "inv", "recorded", 100, 1, 101, 0.1, 4.5); }), "");
    EXPECT_NE(message_of([] { simulated_part("design", "inv", "recorded", 100, 0, 100, 0.1, 4.5); }), "");
    EXPECT_NE(message_of([] { simulated_part("design", "inv", "recorded", 100, 1, 100, 0.0, 4.5); }), "");
    EXPECT_NE(message_of([] { simulated_part("design", "inv", "recorded", 100, 1, 100, 0.1, 0.0); }), "");
    EXPECT_DOUBLE_EQ(simulated_part("design", "inv", "recorded", 0, 0, 0, 0.1, 4.5).cpu_s, 0.0);
}

TEST(FitCiCost, RecordedPartTakesTheLongestInBothOrders) {
    EXPECT_DOUBLE_EQ(recorded_part("bench", "inv", "measured", {3.0, 9.0}).longest_deck_s, 9.0);
    EXPECT_DOUBLE_EQ(recorded_part("bench", "inv", "measured", {9.0, 3.0}).longest_deck_s, 9.0);
    EXPECT_DOUBLE_EQ(recorded_part("bench", "inv", "measured", {9.0, 3.0}).cpu_s, 12.0);
    EXPECT_NE(message_of([] { recorded_part("bench", "inv", "measured", {}); }), "");
    EXPECT_NE(message_of([] { recorded_part("bench", "inv", "measured", {1.0, -1.0}); }), "");
}

TEST(FitCiCost, WallSharesCoresOrWaitsForTheLongestDeck) {
    // 600 s of CPU on 2 cores, longest deck 200 s
    const CostStage shared = stage_of("s", {simulated_part("a", "x", "r", 5955, 1, 1955, 0.1, 4.5)});
    EXPECT_NEAR(shared.wall_s(2), 300.0, 1e-9);
    // one deck of 600 s cannot be shared
    const CostStage single = stage_of("s", {simulated_part("a", "x", "r", 5955, 1, 5955, 0.1, 4.5)});
    EXPECT_NEAR(single.wall_s(2), 600.0, 1e-9);
    // measured parts add their own elapsed time
    const CostStage mixed = stage_of("s", {simulated_part("a", "x", "r", 5955, 1, 1955, 0.1, 4.5),
                                           measured_part("b", "run", 40, 25)});
    EXPECT_NEAR(mixed.wall_s(2), 325.0, 1e-9);
    EXPECT_NEAR(mixed.cpu_s(), 640.0, 1e-9);
    EXPECT_EQ(mixed.transients(), 5955);
    EXPECT_EQ(mixed.decks(), 1);
    EXPECT_NE(message_of([&] { mixed.wall_s(0); }), "");
    EXPECT_NE(message_of([] { measured_part("b", "run", -1, 25); }), "");
}

TEST(FitCiCost, StepsInTurnEachWaitForTheirLongestDeck) {
    // step a: two decks of 100 s; step b: one deck of 100 s
    CostStage stage = stage_of("s", {simulated_part("a", "x", "r", 1910, 2, 955, 0.1, 4.5),
                                     simulated_part("b", "x", "r", 955, 1, 955, 0.1, 4.5)});
    EXPECT_NEAR(stage.wall_s(2), 150.0, 1e-9);
    stage.steps_in_turn = true;
    EXPECT_NEAR(stage.wall_s(2), 200.0, 1e-9);
    // the same parts in the other order, and a measured part between them
    CostStage turned = stage_of("s", {simulated_part("b", "x", "r", 955, 1, 955, 0.1, 4.5),
                                      measured_part("m", "run", 5, 7),
                                      simulated_part("a", "x", "r", 1910, 2, 955, 0.1, 4.5)});
    turned.steps_in_turn = true;
    EXPECT_NEAR(turned.wall_s(2), 207.0, 1e-9);
    // parts of one name in different cells are one step
    CostStage cells = stage_of("s", {simulated_part("a", "x", "r", 955, 1, 955, 0.1, 4.5),
                                     simulated_part("a", "y", "r", 955, 1, 955, 0.1, 4.5)});
    cells.steps_in_turn = true;
    EXPECT_NEAR(cells.wall_s(2), 100.0, 1e-9);
}

// ============================================================================
// budgets
// ============================================================================

TEST(FitCiCost, BudgetRoundsUpJustPastAMinute) {
    // 48 s plus 25% is exactly one minute; 48.1 s is past it
    const CostPlan exact = plan_budgets({stage_of("s", {measured_part("a", "run", 48, 48)})}, 2, 60, 5, 0.25);
    EXPECT_EQ(exact.stages[0].budget_min, 1);
    const CostPlan past = plan_budgets({stage_of("s", {measured_part("a", "run", 48.1, 48.1)})}, 2, 60, 5, 0.25);
    EXPECT_EQ(past.stages[0].budget_min, 2);
    const CostPlan idle = plan_budgets({stage_of("s", {measured_part("a", "run", 0, 0)})}, 2, 60, 5, 0.25);
    EXPECT_EQ(idle.stages[0].budget_min, 1);
}

TEST(FitCiCost, MarginAtAndJustPastItsLimit) {
    // 44 min of wall plus 25% is 55 min, leaving exactly 5
    const CostPlan at = plan_budgets({stage_of("s", {measured_part("a", "run", 0, 44 * 60)})}, 2, 60, 5, 0.25);
    EXPECT_EQ(at.margin_min, 5);
    EXPECT_TRUE(at.fits);
    const CostPlan past = plan_budgets({stage_of("s", {measured_part("a", "run", 0, 44 * 60 + 1)})}, 2, 60, 5, 0.25);
    EXPECT_EQ(past.margin_min, 4);
    EXPECT_FALSE(past.fits);
    EXPECT_TRUE(holds(cost_lines(at, 4.5), "Fits: the budgets leave 5 min of 60"));
    EXPECT_TRUE(holds(cost_lines(past, 4.5), "Does not fit: the budgets leave 4 min of 60"));
}

TEST(FitCiCost, BadPlansFail) {
    EXPECT_NE(message_of([] { plan_budgets({stage_of("empty", {})}, 2, 60, 5, 0.25); }), "");
    EXPECT_NE(message_of([] { plan_budgets({stage_of("s", {measured_part("a", "run", 1, 1)})}, 0, 60, 5, 0.25); }), "");
    EXPECT_NE(message_of([] { plan_budgets({stage_of("s", {measured_part("a", "run", 1, 1)})}, 2, 60, 5, -0.1); }), "");
}

TEST(FitCiCost, SlowestStageInBothOrders) {
    const CostStage quick = stage_of("quick", {measured_part("a", "run", 10, 10)});
    const CostStage slow = stage_of("slow", {measured_part("b", "run", 90, 90)});
    EXPECT_EQ(slowest_stage(plan_budgets({quick, slow}, 2, 60, 5, 0.25)), 1u);
    EXPECT_EQ(slowest_stage(plan_budgets({slow, quick}, 2, 60, 5, 0.25)), 0u);
    const CostStage twin = stage_of("twin", {measured_part("c", "run", 90, 90)});
    EXPECT_EQ(slowest_stage(plan_budgets({slow, twin}, 2, 60, 5, 0.25)), 0u);
    EXPECT_NE(message_of([] { slowest_stage(CostPlan{}); }), "");
}

TEST(FitCiCost, CostLinesHoldEveryStage) {
    const CostPlan plan = plan_budgets({stage_of("deps, build, unit tests", {measured_part("build", "run", 474, 247)}),
                                        stage_of("models", {simulated_part("design", "inv", "recorded", 1225, 1, 1225, 0.1, 4.5)})},
                                       2, 60, 5, 0.25);
    const auto lines = cost_lines(plan, 4.5);
    EXPECT_TRUE(holds(lines, "Stage 1: deps, build, unit tests"));
    EXPECT_TRUE(holds(lines, "Stage 2: models"));
    EXPECT_TRUE(holds(lines, "wall on 2 cores 127 s, proposed budget 3 min"));
    EXPECT_TRUE(holds(lines, "margin"));
    // one load of 4.5 s in 127 s of CPU
    EXPECT_TRUE(holds(lines, "127     4%"));
}

TEST(FitCiCost, LoadShareOfPartsWithDecks) {
    // 2 decks of 4.5 s load in 29 s of CPU, the measured part left out
    const std::vector<CostPart> parts = {simulated_part("a", "x", "r", 200, 2, 100, 0.1, 4.5),
                                         measured_part("b", "run", 40, 25)};
    EXPECT_NEAR(load_share(parts, 4.5), 9.0 / 29.0, 1e-12);
    EXPECT_NEAR(load_share({parts[1]}, 4.5), -1.0, 0.0);
    EXPECT_NEAR(load_share({}, 4.5), -1.0, 0.0);
    // recorded decks that took less than their load count as all load
    EXPECT_NEAR(load_share({recorded_part("c", "x", "r", {3.0, 4.0})}, 4.5), 1.0, 0.0);
}

// ============================================================================
// deck rule
// ============================================================================

TEST(FitCiCost, StateJustAtTheLimitIsOneDeck) {
    // 10 points x 10 slews x 10 loads is exactly 1000 passes
    const StepCount at = step_count({{10, 10, 10}});
    EXPECT_EQ(deck_pass_limit, 1000u);
    EXPECT_EQ(at.passes, 1000);
    EXPECT_EQ(at.transients, 2000);
    EXPECT_EQ(at.decks, 1);
    EXPECT_EQ(at.longest, 2000);
}

TEST(FitCiCost, StateOnePassPastTheLimitIsTwoDecks) {
    // a block of one pass after the full one
    const StepCount after = step_count({{10, 10, 10}, {1, 1, 1}});
    EXPECT_EQ(after.passes, 1001);
    EXPECT_EQ(after.transients, 2002);
    EXPECT_EQ(after.decks, 2);
    EXPECT_EQ(after.longest, 2000);

    // The same blocks in the other order: the first deck takes the one pass,
    // nine whole points and nine slews of the tenth, 991 passes.
    const StepCount before = step_count({{1, 1, 1}, {10, 10, 10}});
    EXPECT_EQ(before.passes, 1001);
    EXPECT_EQ(before.decks, 2);
    EXPECT_EQ(before.longest, 1982);

    const StepCount one_block = step_count({{1001, 1, 1}});
    EXPECT_EQ(one_block.decks, 2);
    EXPECT_EQ(one_block.longest, 2000);
}

TEST(FitCiCost, StepCountSplitsAtAGivenLimit) {
    // 3 points x 2 slews x 5 loads at 12 passes a deck: a point is 10
    // passes and two would overfill a deck, so each point takes its own
    const StepCount step = step_count({{3, 2, 5}}, 12);
    EXPECT_EQ(step.passes, 30);
    EXPECT_EQ(step.decks, 3);
    EXPECT_EQ(step.longest, 20);
}

TEST(FitCiCost, EmptyStepsFail) {
    expect_throw_with([] { step_count({}); }, "no blocks");
    expect_throw_with([] { step_count({{10, 10, 10}, {0, 1, 1}}); }, "no passes");
    expect_throw_with([] { step_count({{1, 0, 1}}); }, "no passes");
    expect_throw_with([] { step_count({{1, 1, 0}}); }, "no passes");
    EXPECT_NE(message_of([] { step_count({{1, 1, 1}}, 0); }), "");
}

TEST(FitCiCost, GateSpansOfOneStateShareADeck) {
    // two edge products of 8 points, the last position and eight interior
    // blocks of one point, which the earlier rule wrote as 11 decks
    const StepCount gate = step_count({{8, 2, 12}, {8, 9, 2}, {8, 1, 1}, {1, 3, 3}, {1, 3, 3}, {1, 3, 2}, {1, 3, 2},
                                       {1, 3, 3}, {1, 3, 3}, {1, 3, 2}, {1, 3, 2}});
    EXPECT_EQ(gate.passes, 192 + 144 + 8 + 4 * 9 + 4 * 6);
    EXPECT_EQ(gate.transients, 2 * gate.passes);
    EXPECT_EQ(gate.decks, 1);
}

// ============================================================================
// window check
// ============================================================================

TEST(FitCiCost, WindowCheckIsOneDeckAGroup) {
    const WindowCount window = window_count();
    EXPECT_EQ(window.step.passes, 24);
    EXPECT_EQ(window.step.decks, 1);
    EXPECT_EQ(window.fixed_transients, 24);
    EXPECT_EQ(window.windowed_transients, 24);
    EXPECT_EQ(window.step.longest, 48);
}

TEST(FitCiCost, FixedWindowRate) {
    // 10 s and 12 s over 100 transients each, load included
    const std::vector<TimedDeck> decks = {{"a", "inv", "sweep", 100, 10.0}, {"b", "inv", "sweep", 100, 12.0}};
    EXPECT_NEAR(fixed_window_rate(decks), 0.11, 1e-12);
    // the mean of the decks' own figures, in both orders
    const std::vector<TimedDeck> unequal = {{"a", "inv", "sweep", 100, 10.0}, {"b", "inv", "sweep", 50, 10.0}};
    EXPECT_NEAR(fixed_window_rate(unequal), 0.15, 1e-12);
    EXPECT_NEAR(fixed_window_rate({unequal[1], unequal[0]}), 0.15, 1e-12);
    expect_throw_with([] { fixed_window_rate({}); }, "no fixed-window deck");
    expect_throw_with([] { fixed_window_rate({{"a", "inv", "sweep", 100, 0.0}}); }, "not positive");
    EXPECT_NEAR(fixed_window_rate({{"a", "inv", "sweep", 100, 0.01}}), 0.0001, 1e-12);
    expect_throw_with([] { fixed_window_rate({{"a", "inv", "sweep", 0, 9.0}}); }, "no transients");
}

// ============================================================================
// later checks
// ============================================================================

TEST(FitCiCost, LaterCounts) {
    // a 7 x 7 sub-grid with 61 gate positions
    const LaterCounts counts = later_counts(49, 61);
    EXPECT_EQ(counts.playback.passes, 440);   // four tables at 110 positions
    EXPECT_EQ(counts.playback.transients, 880);
    EXPECT_EQ(counts.sigma.transients, 36);   // nine points at two entries, both edges
    EXPECT_EQ(counts.monte_carlo.transients, 600);   // 100 samples at three entries, both edges
    EXPECT_EQ(counts.playback.decks + counts.sigma.decks + counts.monte_carlo.decks, 3);
    EXPECT_NO_THROW(later_counts(4, 0));
    EXPECT_NE(message_of([] { later_counts(3, 0); }), "");
    EXPECT_NE(message_of([] { later_counts(49, -1); }), "");
}

TEST(FitCiCost, PlaybackPastTheLimitSplits) {
    // 250 positions are exactly 1000 passes, 251 are past them
    EXPECT_EQ(later_counts(49, 201).playback.decks, 1);
    EXPECT_EQ(later_counts(49, 202).playback.decks, 2);
}

TEST(FitCiCost, CommittedCount) {
    const StepCount counts = committed_count();
    EXPECT_EQ(counts.passes, 16);   // four tables at four entries
    EXPECT_EQ(counts.transients, 32);
    EXPECT_EQ(counts.decks, 1);
}

TEST(FitCiCost, NearestLoadRangeInBothOrders) {
    // 0.13 pF lies nearer 0.18 (x 1.39) than 0.074 (x 1.76) on a log scale
    EXPECT_EQ(nearest_load_range(0.13, {0.18, 0.074, 0.94}), 0u);
    EXPECT_EQ(nearest_load_range(0.13, {0.94, 0.074, 0.18}), 2u);
    // 0.48 pF: 0.94 is x 1.96 away, 0.18 is x 2.67
    EXPECT_EQ(nearest_load_range(0.48, {0.18, 0.94}), 1u);
    EXPECT_EQ(nearest_load_range(0.48, {0.94, 0.18}), 0u);
    // a tie on the log scale takes the larger load, in both orders
    EXPECT_EQ(nearest_load_range(0.2, {0.1, 0.4}), 1u);
    EXPECT_EQ(nearest_load_range(0.2, {0.4, 0.1}), 0u);
    // just past the tie either way
    EXPECT_EQ(nearest_load_range(0.2 * 0.999, {0.1, 0.4}), 0u);
    EXPECT_EQ(nearest_load_range(0.2 * 1.001, {0.1, 0.4}), 1u);
    expect_throw_with([] { nearest_load_range(0.1, {}); }, "no sample cell");
    expect_throw_with([] { nearest_load_range(0.0, {0.1}); }, "not a positive");
    expect_throw_with([] { nearest_load_range(0.1, {0.2, -0.1}); }, "not a positive");
}

// ============================================================================
// sample and chains
// ============================================================================

TEST(FitCiCost, FixedSampleInAnyOrder) {
    EXPECT_NO_THROW(check_ci_sample({"inv_1", "bufinv_8", "a21oi_1"}));
    EXPECT_NO_THROW(check_ci_sample({"a21oi_1", "inv_1", "bufinv_8"}));
    expect_throw_with([] { check_ci_sample({"inv_1", "bufinv_8"}); }, "fixed at inv_1, bufinv_8, a21oi_1");
    expect_throw_with([] { check_ci_sample({"inv_1", "bufinv_8", "a21oi_1", "mux2i_1"}); }, "fixed");
    expect_throw_with([] { check_ci_sample({"inv_1", "bufinv_8", "bufinv_8"}); }, "fixed");
    expect_throw_with([] { check_ci_sample({}); }, "fixed");
}

TEST(FitCiCost, CommittedCellsAreOutsideTheSample) {
    EXPECT_EQ(committed_cells().size(), 6u);
    for (const auto& cell : committed_cells())
        EXPECT_EQ(std::count(ci_sample().begin(), ci_sample().end(), cell), 0) << cell;
}

TEST(FitCiCost, ChainsHoldOnlySampleCells) {
    ASSERT_EQ(chain_circuits().size(), 2u);
    EXPECT_EQ(chain_circuits()[0].cells, (std::vector<std::string>{"bufinv_8", "a21oi_1", "inv_1"}));
    EXPECT_EQ(chain_circuits()[1].cells, (std::vector<std::string>{"bufinv_8", "inv_1", "a21oi_1"}));
    for (const auto& circuit : chain_circuits()) EXPECT_NO_THROW(check_chain_members(circuit, ci_sample()));
}

TEST(FitCiCost, ChainMemberOutsideTheSampleIsRefused) {
    const ChainCircuit old_series{"series", {"bufinv_8", "a21oi_1", "mux2i_1"}};
    expect_throw_with([&] { check_chain_members(old_series, ci_sample()); }, "holds mux2i_1, which is not in the sample");
    const ChainCircuit first{"series", {"mux2i_1", "a21oi_1", "inv_1"}};
    expect_throw_with([&] { check_chain_members(first, ci_sample()); }, "mux2i_1");
    expect_throw_with([] { check_chain_members({"empty", {}}, ci_sample()); }, "no cells");
}

TEST(FitCiCost, ChainCount) {
    const StepCount counts = chain_count();
    EXPECT_EQ(counts.passes, 201);   // 100 independent, 100 shared, one timed path
    EXPECT_EQ(counts.transients, 402);
    EXPECT_EQ(counts.decks, 1);
}
