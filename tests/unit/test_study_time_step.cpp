// ============================================================================
// test_study_time_step.cpp : tests of the time-step study figures
// ============================================================================
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "study/time_step.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// reference figures at every point: 300 ps rise delay, 120 ps rise transition,
// 250 ps fall delay, 90 ps fall transition, each point 20 ps slower than the last
StepFigures reference_figures(StepPoint point) {
    const double slower = point == StepPoint::nominal ? 0.0 : point == StepPoint::x1 ? 20 * ps : 40 * ps;
    return {300 * ps + slower, 120 * ps + slower, 250 * ps + slower, 90 * ps + slower};
}

// a case whose flow equals the reference
StepCase even_case(const std::string& cell, double slew_ns, double load_pf) {
    StepCase item;
    item.cell = cell;
    item.group = "A->Y negative_unate";
    item.state = "none";
    item.slew_ns = slew_ns;
    item.load_pf = load_pf;
    for (StepPoint point : {StepPoint::nominal, StepPoint::x1, StepPoint::x2}) {
        item.reference[point] = reference_figures(point);
        item.flow[point] = reference_figures(point);
    }
    return item;
}

// one figure of one case at one point set to given values for both steps
StepCase case_with(const std::string& cell, double slew_ns, StepPoint point, std::size_t figure, double flow_s,
                   double reference_s) {
    StepCase item = even_case(cell, slew_ns, 0.0005);
    item.flow[point][figure] = flow_s;
    item.reference[point][figure] = reference_s;
    return item;
}

}  // namespace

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
    ASSERT_EQ(study.per_slew.size(), 1u);
    EXPECT_EQ(study.cases, 1);
    EXPECT_DOUBLE_EQ(study.single.share, 0.0);
    EXPECT_DOUBLE_EQ(study.shift.share, 0.0);
}

TEST(TimeStep, WorstSingleShareInBothOrders) {
    // fall delay at x2 is off by 1 ps of a 14.5 ps bound, rise transition at nominal by 0.5 ps of 2 ps
    const StepCase small = case_with("first", 0.1, StepPoint::x2, 2, 290 * ps + 1 * ps, 290 * ps);
    const StepCase large = case_with("second", 0.1, StepPoint::nominal, 1, 1.5 * ps, 1 * ps);
    for (const auto& cases : {std::vector<StepCase>{small, large}, std::vector<StepCase>{large, small}}) {
        const StepStudy study = study_time_step(cases);
        ASSERT_EQ(study.per_slew.size(), 1u);
        EXPECT_NEAR(study.per_slew[0].single.share, 0.25, 1e-9);
        EXPECT_EQ(study.per_slew[0].single.cell, "second");
        EXPECT_EQ(study.per_slew[0].single.figure, "rise transition");
        EXPECT_EQ(study.per_slew[0].single.point, "nominal");
        EXPECT_NEAR(study.single.share, 0.25, 1e-9);
        EXPECT_EQ(study.single.where(), "second A->Y negative_unate [none] at 0.1 ns, 0.0005 pF, rise transition at nominal");
    }
}

TEST(TimeStep, WorstShiftShareInBothOrders) {
    // Both offsets sit at x1, so each is a shift error as well as a single one.
    const StepCase small = case_with("first", 0.1, StepPoint::x1, 0, 320 * ps + 0.4 * ps, 320 * ps);
    const StepCase large = case_with("second", 0.1, StepPoint::x1, 3, 110 * ps + 3.3 * ps, 110 * ps);
    for (const auto& cases : {std::vector<StepCase>{small, large}, std::vector<StepCase>{large, small}}) {
        const StepStudy study = study_time_step(cases);
        ASSERT_EQ(study.per_slew.size(), 1u);
        EXPECT_NEAR(study.per_slew[0].shift.share, 0.6, 1e-9);
        EXPECT_EQ(study.per_slew[0].shift.cell, "second");
        EXPECT_EQ(study.per_slew[0].shift.figure, "fall transition");
        EXPECT_EQ(study.per_slew[0].shift.point, "x1=+1");
        EXPECT_NEAR(study.shift.share, 0.6, 1e-9);
    }
}

TEST(TimeStep, ShiftShareComesFromNominalAsWell) {
    // An error at nominal alone moves both shifts. The worst is at x1, whose
    // fall transition of 110 ps has the smaller bound (5.5 ps against 6.5 ps).
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.flow[StepPoint::nominal][3] += 0.6 * ps;
    const StepStudy study = study_time_step({item});
    EXPECT_NEAR(study.shift.share, 0.6 / 5.5, 1e-9);
    EXPECT_EQ(study.shift.point, "x1=+1");
    EXPECT_EQ(study.shift.figure, "fall transition");
    EXPECT_NEAR(study.single.share, 0.6 / 4.5, 1e-9);
    EXPECT_EQ(study.single.point, "nominal");
}

TEST(TimeStep, WorstPerSlewAndOverallInBothOrders) {
    // 0.1 at the slow slew, 0.2 at the fast one
    const StepCase fast = case_with("fast", 0.01, StepPoint::x1, 0, 320 * ps + 3.2 * ps, 320 * ps);
    const StepCase slow = case_with("slow", 1.5, StepPoint::x1, 0, 320 * ps + 1.6 * ps, 320 * ps);
    for (const auto& cases : {std::vector<StepCase>{fast, slow}, std::vector<StepCase>{slow, fast}}) {
        const StepStudy study = study_time_step(cases);
        ASSERT_EQ(study.per_slew.size(), 2u);
        EXPECT_DOUBLE_EQ(study.per_slew[0].slew_ns, 0.01);
        EXPECT_DOUBLE_EQ(study.per_slew[1].slew_ns, 1.5);
        EXPECT_NEAR(study.per_slew[0].single.share, 0.2, 1e-9);
        EXPECT_NEAR(study.per_slew[1].single.share, 0.1, 1e-9);
        EXPECT_NEAR(study.per_slew[1].shift.share, 0.1, 1e-9);
        EXPECT_EQ(study.single.cell, "fast");
        EXPECT_EQ(study.shift.cell, "fast");
        EXPECT_DOUBLE_EQ(study.single.slew_ns, 0.01);
    }
}

TEST(TimeStep, SlewsSortAndMerge) {
    const StepStudy study = study_time_step({even_case("a", 0.282311, 0.0005), even_case("b", 0.01, 0.0005),
                                             even_case("c", 0.282311 * (1 + 1e-12), 0.18), even_case("d", 1.5, 0.0005)});
    ASSERT_EQ(study.per_slew.size(), 3u);
    EXPECT_DOUBLE_EQ(study.per_slew[0].slew_ns, 0.01);
    EXPECT_DOUBLE_EQ(study.per_slew[1].slew_ns, 0.282311);
    EXPECT_DOUBLE_EQ(study.per_slew[2].slew_ns, 1.5);
    EXPECT_EQ(study.cases, 4);
}

// ============================================================================
// missing or garbled input
// ============================================================================

TEST(TimeStep, AbsentReferencePointThrows) {
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.reference.erase(StepPoint::x2);
    expect_throw_with([&] { study_time_step({item}); }, "reference step has no figures at x2=+1");
}

TEST(TimeStep, AbsentFlowNominalThrows) {
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.flow.erase(StepPoint::nominal);
    expect_throw_with([&] { study_time_step({item}); }, "flow step has no figures at nominal");
}

TEST(TimeStep, NanFigureThrows) {
    StepCase item = even_case("inv", 0.1, 0.0005);
    item.flow[StepPoint::x1][1] = std::nan("");
    expect_throw_with([&] { study_time_step({item}); }, "rise transition at x1=+1 is not a number");
    StepCase other = even_case("inv", 0.1, 0.0005);
    other.reference[StepPoint::nominal][2] = INFINITY;
    expect_throw_with([&] { study_time_step({other}); }, "fall delay at nominal is not a number");
}

TEST(TimeStep, NoCasesThrows) {
    expect_throw_with([] { study_time_step({}); }, "no cases");
}

TEST(TimeStep, NonPositiveSlewOrLoadThrows) {
    expect_throw_with([] { study_time_step({even_case("inv", 0.0, 0.0005)}); }, "must be positive");
    expect_throw_with([] { study_time_step({even_case("inv", 0.1, std::nan(""))}); }, "must be positive");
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
