// ============================================================================
// test_study_time_step.cpp : tests of the time-step study figures
// ============================================================================
#include <cmath>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "spice/results.hpp"
#include "study/time_step.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

const Coded nominal{0, 0, 0, 0};
const Coded x1{1, 0, 0, 0};
const Coded x2{0, 1, 0, 0};
const Coded cube_slow_vth{1, 1, -1, -1};
const Coded all_slow_2{2, 2, 2, 2};

// Reference figures at every point: 300 ps rise delay, 120 ps rise
// transition, 250 ps fall delay, 90 ps fall transition, each study point
// 20 ps slower than the one before.
StepFigures reference_figures(const Coded& point) {
    const double slower = 20 * ps * static_cast<double>(study_point_index(point));
    return {300 * ps + slower, 120 * ps + slower, 250 * ps + slower, 90 * ps + slower};
}

// a case whose flow equals the reference at every study point
StepCase even_case(const std::string& cell, double slew_ns, double load_pf) {
    StepCase item;
    item.cell = cell;
    item.group = "A->Y negative_unate";
    item.state = "none";
    item.slew_ns = slew_ns;
    item.load_pf = load_pf;
    for (const StudyPoint& point : study_points()) {
        item.reference[point.coded] = reference_figures(point.coded);
        item.flow[point.coded] = reference_figures(point.coded);
    }
    return item;
}

// one figure of one case at one point set to given values for both steps
StepCase case_with(const std::string& cell, double slew_ns, const Coded& point, std::size_t figure, double flow_s,
                   double reference_s) {
    StepCase item = even_case(cell, slew_ns, 0.0005);
    item.flow[point][figure] = flow_s;
    item.reference[point][figure] = reference_s;
    return item;
}

std::size_t place_of(const Coded& point) { return study_point_index(point); }

// good rows of a deck over its points, slews and loads, every figure 100 ps
std::vector<ArcRow> good_rows(const StepDeck& deck) {
    std::vector<ArcRow> rows;
    int pass = 0;
    for (std::size_t p = 0; p < deck.points.size(); ++p)
        for (double slew : deck.slews_ns)
            for (double load : deck.loads_pf) {
                ArcRow row;
                row.pass = pass++;
                row.point = static_cast<int>(p);
                row.slew_ns = slew;
                row.load_pf = load;
                row.ok = true;
                row.rise_delay_s = row.rise_transition_s = row.fall_delay_s = row.fall_transition_s = 100 * ps;
                rows.push_back(row);
            }
    return rows;
}

StepDeck two_point_deck(bool reference) {
    StepDeck deck;
    deck.hash = "abc123";
    deck.cell = "inv";
    deck.group = "A->Y negative_unate";
    deck.state = "none";
    deck.reference = reference;
    deck.points = {nominal, cube_slow_vth};
    deck.slews_ns = {0.01, 1.5};
    deck.loads_pf = {0.0005};
    return deck;
}

}  // namespace

// ============================================================================
// study points
// ============================================================================

TEST(TimeStep, StudyPointsHoldTheAxialCubeAndCoded2Points) {
    const auto& points = study_points();
    ASSERT_EQ(points.size(), 10u);
    EXPECT_EQ(points[0].coded, nominal);
    EXPECT_EQ(points[0].kind, PointKind::nominal);
    for (const Coded& axial : {x1, x2}) EXPECT_EQ(points[place_of(axial)].kind, PointKind::axial);
    for (const Coded& cube : {Coded{1, 1, -1, -1}, Coded{-1, -1, 1, 1}, Coded{1, 1, 1, 1}, Coded{-1, -1, -1, -1}})
        EXPECT_EQ(points[place_of(cube)].kind, PointKind::cube);
    for (const Coded& far : {Coded{2, 2, 2, 2}, Coded{2, -2, 2, -2}, Coded{-2, 2, -2, 2}})
        EXPECT_EQ(points[place_of(far)].kind, PointKind::coded_2);
}

TEST(TimeStep, PointOutsideTheStudyIsRefused) {
    expect_throw_with([] { study_point_index({1, -1, 1, -1}); }, "(1, -1, 1, -1) is outside the time-step study");
    expect_throw_with([] { study_point_index({-1, 0, 0, 0}); }, "outside the time-step study");
    expect_throw_with([] { study_point_index({0, 0, 1, 0}); }, "outside the time-step study");
}

TEST(TimeStep, PointNames) {
    EXPECT_EQ(point_name(nominal), "nominal");
    EXPECT_EQ(point_name(x1), "x1=+1");
    EXPECT_EQ(point_name(x2), "x2=+1");
    EXPECT_EQ(point_name({2, -2, 2, -2}), "(2, -2, 2, -2)");
}

// ============================================================================
// single share
// ============================================================================

TEST(TimeStep, SingleShareJustPastTheShareOnTheRelativeSide) {
    // 1 ns has a 50 ps bound, so 5 ps is exactly the share.
    EXPECT_GT(single_share(1 * ns + 5.001 * ps, 1 * ns), time_step_share);
    EXPECT_LT(single_share(1 * ns + 4.999 * ps, 1 * ns), time_step_share);
    EXPECT_GT(single_share(1 * ns - 5.001 * ps, 1 * ns), time_step_share);
    EXPECT_NEAR(single_share(1 * ns + 5.001 * ps, 1 * ns), 0.10002, 1e-9);
}

TEST(TimeStep, SingleShareJustPastTheShareOnTheFloorSide) {
    // 10 ps has a 2 ps bound, so 0.2 ps is exactly the share.
    EXPECT_GT(single_share(10.2002 * ps, 10 * ps), time_step_share);
    EXPECT_LT(single_share(10.1998 * ps, 10 * ps), time_step_share);
    EXPECT_NEAR(single_share(10.2002 * ps, 10 * ps), 0.1001, 1e-9);
    // a negative delay also takes the floor
    EXPECT_NEAR(single_share(-3.3 * ps, -3.5 * ps), 0.1, 1e-9);
}

TEST(TimeStep, SingleShareTakesTheBoundAtTheReference) {
    // The bound at the flow's 1.2 ns would be 60 ps, at the reference's 1 ns it is 50 ps.
    EXPECT_NEAR(single_share(1.2 * ns, 1 * ns), 4.0, 1e-9);
    EXPECT_NEAR(single_share(1 * ns, 1.2 * ns), 200.0 / 60.0, 1e-9);
}

TEST(TimeStep, SingleShareOfANonNumberThrows) {
    expect_throw_with([] { single_share(std::nan(""), 1 * ns); }, "not a number");
    expect_throw_with([] { single_share(1 * ns, std::nan("")); }, "not a number");
}

// ============================================================================
// shift share
// ============================================================================

TEST(TimeStep, ShiftShareJustPastTheShareOnTheRelativeSide) {
    // reference shift 500 ps, flow shift 505.001 ps, bound 50 ps at the 1 ns of x
    EXPECT_NEAR(shift_share(1 * ns + 5.001 * ps, 0.5 * ns, 1 * ns, 0.5 * ns), 0.10002, 1e-9);
    EXPECT_GT(shift_share(1 * ns + 5.001 * ps, 0.5 * ns, 1 * ns, 0.5 * ns), time_step_share);
    EXPECT_LT(shift_share(1 * ns + 4.999 * ps, 0.5 * ns, 1 * ns, 0.5 * ns), time_step_share);
}

TEST(TimeStep, ShiftShareJustPastTheShareOnTheFloorSide) {
    // x at 10 ps takes the 2 ps floor even though nominal at 100 ps has a 5 ps bound
    EXPECT_NEAR(shift_share(10 * ps, 100.2002 * ps, 10 * ps, 100 * ps), 0.1001, 1e-9);
    EXPECT_GT(shift_share(10 * ps, 100.2002 * ps, 10 * ps, 100 * ps), time_step_share);
    EXPECT_LT(shift_share(10 * ps, 100.1998 * ps, 10 * ps, 100 * ps), time_step_share);
}

TEST(TimeStep, CommonOffsetCancelsInTheShift) {
    EXPECT_NEAR(shift_share(1.003 * ns, 0.503 * ns, 1 * ns, 0.5 * ns), 0.0, 1e-9);
    EXPECT_NEAR(single_share(1.003 * ns, 1 * ns), 0.06, 1e-9);
}

TEST(TimeStep, ShiftShareOfANonNumberThrows) {
    expect_throw_with([] { shift_share(1 * ns, std::nan(""), 1 * ns, 0.5 * ns); }, "not a number");
    expect_throw_with([] { shift_share(1 * ns, 0.5 * ns, 1 * ns, std::nan("")); }, "not a number");
}

// ============================================================================
// study summaries
// ============================================================================

TEST(TimeStep, EvenStepsGiveZeroShares) {
    const StepStudy study = study_time_step({even_case("inv", 0.01, 0.0005)});
    ASSERT_EQ(study.slews_ns.size(), 1u);
    ASSERT_EQ(study.single_per_point.size(), study_points().size());
    EXPECT_EQ(study.cases, 1);
    EXPECT_DOUBLE_EQ(study.single.share, 0.0);
    EXPECT_DOUBLE_EQ(study.shift_axial.share, 0.0);
    EXPECT_DOUBLE_EQ(study.shift_cube.share, 0.0);
    EXPECT_DOUBLE_EQ(study.shift_coded_2.share, 0.0);
    // nominal has no shift
    EXPECT_FALSE(study.shift_per_point[0].judged());
    EXPECT_EQ(study.shift_per_point[0].where(), "none");
    EXPECT_TRUE(points_over(study).empty());
}

TEST(TimeStep, WorstSingleShareInBothOrders) {
    // fall delay at x2 is off by 1 ps of a 14.5 ps bound, rise transition at nominal by 0.5 ps of 2 ps
    const StepCase small = case_with("first", 0.1, x2, 2, 290 * ps + 1 * ps, 290 * ps);
    const StepCase large = case_with("second", 0.1, nominal, 1, 1.5 * ps, 1 * ps);
    for (const auto& cases : {std::vector<StepCase>{small, large}, std::vector<StepCase>{large, small}}) {
        const StepStudy study = study_time_step(cases);
        ASSERT_EQ(study.slews_ns.size(), 1u);
        EXPECT_NEAR(study.single_per_slew[0].share, 0.25, 1e-9);
        EXPECT_EQ(study.single_per_slew[0].cell, "second");
        EXPECT_EQ(study.single_per_slew[0].figure, "rise transition");
        EXPECT_EQ(study.single_per_slew[0].point, "nominal");
        EXPECT_NEAR(study.single.share, 0.25, 1e-9);
        EXPECT_EQ(study.single.where(), "second A->Y negative_unate [none] at 0.1 ns, 0.0005 pF, rise transition at nominal");
        // each point keeps its own worst
        EXPECT_NEAR(study.single_per_point[place_of(x2)].share, 1.0 / 14.5, 1e-9);
        EXPECT_EQ(study.single_per_point[place_of(x2)].cell, "first");
        EXPECT_NEAR(study.single_table[0][place_of(x2)].share, 1.0 / 14.5, 1e-9);
    }
}

TEST(TimeStep, WorstSingleShareAtOnePointInBothOrders) {
    // (2, 2, 2, 2) rise delay at 440 ps, bound 22 ps: 1.1 ps against 2.2 ps
    const Coded& point = all_slow_2;
    const StepCase small = case_with("first", 0.1, point, 0, 440 * ps + 1.1 * ps, 440 * ps);
    const StepCase large = case_with("second", 0.1, point, 0, 440 * ps - 2.2 * ps, 440 * ps);
    for (const auto& cases : {std::vector<StepCase>{small, large}, std::vector<StepCase>{large, small}}) {
        const StepStudy study = study_time_step(cases);
        const StepWorst& worst = study.single_per_point[place_of(point)];
        EXPECT_NEAR(worst.share, 0.1, 1e-9);
        EXPECT_EQ(worst.cell, "second");
        EXPECT_EQ(worst.point, "(2, 2, 2, 2)");
        EXPECT_NEAR(study.shift_coded_2.share, 0.1, 1e-9);
        EXPECT_EQ(study.shift_coded_2.cell, "second");
    }
}

TEST(TimeStep, WorstShiftShareInBothOrders) {
    // Both offsets sit at x1, so each is a shift error as well as a single one.
    const StepCase small = case_with("first", 0.1, x1, 0, 320 * ps + 0.4 * ps, 320 * ps);
    const StepCase large = case_with("second", 0.1, x1, 3, 110 * ps + 3.3 * ps, 110 * ps);
    for (const auto& cases : {std::vector<StepCase>{small, large}, std::vector<StepCase>{large, small}}) {
        const StepStudy study = study_time_step(cases);
        ASSERT_EQ(study.slews_ns.size(), 1u);
        EXPECT_NEAR(study.shift_per_slew[0].share, 0.6, 1e-9);
        EXPECT_EQ(study.shift_per_slew[0].cell, "second");
        EXPECT_EQ(study.shift_per_slew[0].figure, "fall transition");
        EXPECT_EQ(study.shift_per_slew[0].point, "x1=+1");
        EXPECT_NEAR(study.shift_axial.share, 0.6, 1e-9);
        EXPECT_DOUBLE_EQ(study.shift_cube.share, 0.0);
    }
}

TEST(TimeStep, ThresholdShiftTakesOnlyTheAxialPoints) {
    // 0.3 at the cube point (1, 1, -1, -1) and 0.2 at x2, in both orders
    const Coded& cube = cube_slow_vth;
    const StepCase at_cube = case_with("cube", 0.1, cube, 2, 310 * ps + 4.65 * ps, 310 * ps);
    const StepCase at_x2 = case_with("axial", 0.1, x2, 2, 290 * ps + 2.9 * ps, 290 * ps);
    for (const auto& cases : {std::vector<StepCase>{at_cube, at_x2}, std::vector<StepCase>{at_x2, at_cube}}) {
        const StepStudy study = study_time_step(cases);
        EXPECT_NEAR(study.shift_axial.share, 0.2, 1e-9);
        EXPECT_EQ(study.shift_axial.point, "x2=+1");
        EXPECT_NEAR(study.shift_cube.share, 0.3, 1e-9);
        EXPECT_EQ(study.shift_cube.point, "(1, 1, -1, -1)");
        EXPECT_DOUBLE_EQ(study.shift_coded_2.share, 0.0);
        EXPECT_NEAR(study.shift_per_slew[0].share, 0.3, 1e-9);
        EXPECT_NEAR(study.single.share, 0.3, 1e-9);
    }
}

TEST(TimeStep, ShiftShareComesFromNominalAsWell) {
    // An error at nominal alone moves every shift. The worst is at x1, whose
    // fall transition of 110 ps has the smallest bound (5.5 ps).
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.flow[nominal][3] += 0.6 * ps;
    const StepStudy study = study_time_step({item});
    EXPECT_NEAR(study.shift_axial.share, 0.6 / 5.5, 1e-9);
    EXPECT_EQ(study.shift_axial.point, "x1=+1");
    EXPECT_EQ(study.shift_axial.figure, "fall transition");
    // (1, 1, -1, -1) is the fourth point, 150 ps
    EXPECT_NEAR(study.shift_cube.share, 0.6 / 7.5, 1e-9);
    EXPECT_NEAR(study.single.share, 0.6 / 4.5, 1e-9);
    EXPECT_EQ(study.single.point, "nominal");
}

TEST(TimeStep, WorstPerSlewAndOverallInBothOrders) {
    // 0.1 at the slow slew, 0.2 at the fast one
    const StepCase fast = case_with("fast", 0.01, x1, 0, 320 * ps + 3.2 * ps, 320 * ps);
    const StepCase slow = case_with("slow", 1.5, x1, 0, 320 * ps + 1.6 * ps, 320 * ps);
    for (const auto& cases : {std::vector<StepCase>{fast, slow}, std::vector<StepCase>{slow, fast}}) {
        const StepStudy study = study_time_step(cases);
        ASSERT_EQ(study.slews_ns.size(), 2u);
        EXPECT_DOUBLE_EQ(study.slews_ns[0], 0.01);
        EXPECT_DOUBLE_EQ(study.slews_ns[1], 1.5);
        EXPECT_NEAR(study.single_per_slew[0].share, 0.2, 1e-9);
        EXPECT_NEAR(study.single_per_slew[1].share, 0.1, 1e-9);
        EXPECT_NEAR(study.shift_per_slew[1].share, 0.1, 1e-9);
        EXPECT_NEAR(study.shift_table[1][place_of(x1)].share, 0.1, 1e-9);
        EXPECT_EQ(study.single.cell, "fast");
        EXPECT_EQ(study.shift_axial.cell, "fast");
        EXPECT_DOUBLE_EQ(study.single.slew_ns, 0.01);
    }
}

TEST(TimeStep, PointJustPastTheShareIsOver) {
    // (-2, 2, -2, 2) fall delay at 430 ps, bound 21.5 ps, so 2.15 ps is the share
    const Coded point{-2, 2, -2, 2};
    const StepStudy over =
        study_time_step({case_with("inv", 0.1, point, 2, 430 * ps + 2.15 * ps * 1.0001, 430 * ps)});
    ASSERT_EQ(points_over(over), std::vector<std::size_t>{place_of(point)});
    EXPECT_GT(over.single.share, time_step_share);
    const StepStudy within =
        study_time_step({case_with("inv", 0.1, point, 2, 430 * ps + 2.15 * ps * 0.9999, 430 * ps)});
    EXPECT_TRUE(points_over(within).empty());
    EXPECT_LT(within.single.share, time_step_share);
}

TEST(TimeStep, SlewsSortAndMerge) {
    const StepStudy study = study_time_step({even_case("a", 0.282311, 0.0005), even_case("b", 0.01, 0.0005),
                                             even_case("c", 0.282311 * (1 + 1e-12), 0.18), even_case("d", 1.5, 0.0005)});
    ASSERT_EQ(study.slews_ns.size(), 3u);
    EXPECT_DOUBLE_EQ(study.slews_ns[0], 0.01);
    EXPECT_DOUBLE_EQ(study.slews_ns[1], 0.282311);
    EXPECT_DOUBLE_EQ(study.slews_ns[2], 1.5);
    ASSERT_EQ(study.single_table.size(), 3u);
    EXPECT_EQ(study.cases, 4);
}

// ============================================================================
// missing or garbled input
// ============================================================================

TEST(TimeStep, AbsentReferencePointThrows) {
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.reference.erase(x2);
    expect_throw_with([&] { study_time_step({item}); }, "reference step has no figures at x2=+1");
}

TEST(TimeStep, AbsentFlowNominalThrows) {
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.flow.erase(nominal);
    expect_throw_with([&] { study_time_step({item}); }, "flow step has no figures at nominal");
}

TEST(TimeStep, NanFigureThrows) {
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.flow[x1][1] = std::nan("");
    expect_throw_with([&] { study_time_step({item}); }, "rise transition at x1=+1 is not a number");
    StepCase other = even_case("inv", 0.1, 0.0005);
    other.reference[nominal][2] = INFINITY;
    expect_throw_with([&] { study_time_step({other}); }, "fall delay at nominal is not a number");
}

TEST(TimeStep, NoCasesThrows) {
    expect_throw_with([] { study_time_step({}); }, "no cases");
}

TEST(TimeStep, NonPositiveSlewOrLoadThrows) {
    expect_throw_with([] { study_time_step({even_case("inv", 0.0, 0.0005)}); }, "must be positive");
    expect_throw_with([] { study_time_step({even_case("inv", 0.1, std::nan(""))}); }, "must be positive");
}

TEST(TimeStep, AbsentCubePointThrows) {
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.flow.erase(Coded{-1, -1, -1, -1});
    expect_throw_with([&] { study_time_step({item}); }, "flow step has no figures at (-1, -1, -1, -1)");
}

TEST(TimeStep, CaseWithAPointOutsideTheStudyThrows) {
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.reference[Coded{1, -1, 1, -1}] = reference_figures(nominal);
    expect_throw_with([&] { study_time_step({item}); }, "(1, -1, 1, -1) is outside the time-step study");
}

// ============================================================================
// deck rows
// ============================================================================

TEST(TimeStep, DeckRowsFillTheCasesOfBothSteps) {
    std::vector<StepCase> cases;
    const StepDeck flow = two_point_deck(false);
    const StepDeck reference = two_point_deck(true);
    add_step_rows(cases, flow, good_rows(flow));
    add_step_rows(cases, reference, good_rows(reference));
    ASSERT_EQ(cases.size(), 2u);
    EXPECT_DOUBLE_EQ(cases[0].slew_ns, 0.01);
    EXPECT_DOUBLE_EQ(cases[1].slew_ns, 1.5);
    for (const StepCase& item : cases) {
        EXPECT_EQ(item.flow.size(), 2u);
        EXPECT_EQ(item.reference.size(), 2u);
        EXPECT_DOUBLE_EQ(item.flow.at(cube_slow_vth)[3], 100 * ps);
    }
}

TEST(TimeStep, FailedRowIsRefused) {
    std::vector<StepCase> cases;
    const StepDeck deck = two_point_deck(false);
    auto rows = good_rows(deck);
    rows[3].ok = false;
    rows[3].failure = "plot ends early";
    rows[3].messages = {"timestep too small"};
    expect_throw_with([&] { add_step_rows(cases, deck, rows); },
                      "pass 3 at (1, 1, -1, -1), 1.5 ns, 0.0005 pF failed: plot ends early\n    timestep too small");
}

TEST(TimeStep, ShortOrMisorderedDeckIsRefused) {
    const StepDeck deck = two_point_deck(true);
    std::vector<StepCase> cases;
    auto short_rows = good_rows(deck);
    short_rows.pop_back();
    expect_throw_with([&] { add_step_rows(cases, deck, short_rows); }, "has 3 rows for 4 passes");
    auto swapped = good_rows(deck);
    std::swap(swapped[0], swapped[1]);
    expect_throw_with([&] { add_step_rows(cases, deck, swapped); }, "pass 0 at nominal, 0.01 ns, 0.0005 pF: the row holds pass 1");
    auto moved = good_rows(deck);
    moved[2].load_pf = 0.001;
    expect_throw_with([&] { add_step_rows(cases, deck, moved); }, "the row holds pass 2 at 0.01 ns, 0.001 pF");
}

TEST(TimeStep, DeckPointOutsideTheStudyIsRefused) {
    StepDeck deck = two_point_deck(false);
    deck.points[1] = {1, 1, 1, -1};
    std::vector<StepCase> cases;
    expect_throw_with([&] { add_step_rows(cases, deck, good_rows(deck)); }, "(1, 1, 1, -1) is outside the time-step study");
    EXPECT_TRUE(cases.empty());
}

TEST(TimeStep, FigureGivenTwiceIsRefused) {
    const StepDeck deck = two_point_deck(true);
    std::vector<StepCase> cases;
    add_step_rows(cases, deck, good_rows(deck));
    expect_throw_with([&] { add_step_rows(cases, deck, good_rows(deck)); }, "reference step already has figures there");
}

TEST(TimeStep, MissingResultsFileIsRefused) {
    ArcBench bench;
    bench.points = {FactorPoint{nominal}};
    bench.slews_ns = {0.01};
    bench.loads_pf = {0.0005};
    expect_throw_with([&] { read_arc_results_file("no-such-run/results.txt", Subcircuit{}, bench, FactorTable{}, Conditions{}); },
                      "cannot read results file no-such-run/results.txt");
}

TEST(TimeStep, GarbledResultsAreRefused) {
    ArcBench bench;
    bench.points = {FactorPoint{nominal}};
    bench.slews_ns = {0.01};
    bench.loads_pf = {0.0005};
    std::istringstream garbled("ROW pass=0 point=0 slew_ns=0.01 load_pf=0.0005 dl2=garbage\n");
    expect_throw_with([&] { read_arc_results(garbled, "garbled", Subcircuit{}, bench, FactorTable{}, Conditions{}); },
                      "garbled: no completion line");
    std::istringstream wrong_count("approxeffort-complete passes=2\n");
    expect_throw_with([&] { read_arc_results(wrong_count, "short", Subcircuit{}, bench, FactorTable{}, Conditions{}); },
                      "bench has 1 passes");
}

// ============================================================================
// reference options
// ============================================================================

TEST(TimeStep, ReferenceOptionsReplaceTheToleranceLine) {
    const std::string deck = "* title\n.option num_threads=1\n.option reltol=1e-5 chgtol=1e-17\n.end\n";
    EXPECT_EQ(with_step_options(deck, reference_options),
              "* title\n.option num_threads=1\n.option reltol=1e-6 chgtol=1e-17\n.end\n");
}

TEST(TimeStep, ReferenceOptionsNeedExactlyOneToleranceLine) {
    expect_throw_with([] { with_step_options("* title\n.option num_threads=1\n.end\n", reference_options); },
                      "holds 0 .option lines");
    expect_throw_with(
        [] { with_step_options(".option reltol=1e-5\n.option reltol=1e-6 chgtol=1e-17\n", reference_options); },
        "holds 2 .option lines");
}

TEST(TimeStep, ReferenceOptionsMatchTheDeckTemplate) {
    std::ifstream in(std::string(PROJECT_ROOT) + "/decks/arc.sp");
    ASSERT_TRUE(in.good());
    const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const std::string reference = with_step_options(text, reference_options);
    EXPECT_NE(reference.find(std::string(reference_options) + "\n"), std::string::npos);
    EXPECT_NE(reference.find(".option num_threads=1\n"), std::string::npos);
}

// ============================================================================
// reference deck slews
// ============================================================================

TEST(TimeStep, SlewGroupsStayWithinTheStepLimit) {
    // 0.6 ns over 0.01 pF is a 4.62 ns window, 4620 steps of 1 ps. 0.06 ns gives 2820 steps.
    const std::vector<double> slews{0.06, 0.6, 0.06, 0.06};
    const auto groups = slew_groups(slews, {0.01}, Conditions{}, 1e-12, 7600);
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0], (std::vector<double>{0.06, 0.6}));
    EXPECT_EQ(groups[1], (std::vector<double>{0.06, 0.06}));
}

TEST(TimeStep, SlewGroupsCloseJustPastTheLimit) {
    const std::vector<double> slews{0.06, 0.6};
    // together 7480 steps: two transients a pass, each with its 20 ps lead
    EXPECT_EQ(slew_groups(slews, {0.01}, Conditions{}, 1e-12, 7481).size(), 1u);
    EXPECT_EQ(slew_groups(slews, {0.01}, Conditions{}, 1e-12, 7479).size(), 2u);
}

TEST(TimeStep, SlewOverTheLimitStandsAlone) {
    const auto groups = slew_groups({0.6, 0.06}, {0.01, 0.5}, Conditions{}, 1e-12, 1000);
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0], (std::vector<double>{0.6}));
    EXPECT_EQ(groups[1], (std::vector<double>{0.06}));
}

TEST(TimeStep, SlewGroupsNeedSlewsLoadsAndStep) {
    expect_throw_with([] { slew_groups({}, {0.01}, Conditions{}); }, "need slews and loads");
    expect_throw_with([] { slew_groups({0.1}, {}, Conditions{}); }, "need slews and loads");
    expect_throw_with([] { slew_groups({0.1}, {0.01}, Conditions{}, 0.0); }, "positive step");
    expect_throw_with([] { slew_groups({0.1}, {0.01}, Conditions{}, 1e-12, std::nan("")); }, "positive step");
}
