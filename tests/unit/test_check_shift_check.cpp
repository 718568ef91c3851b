// ============================================================================
// test_check_shift_check.cpp : tests of the sub-grid shift check
// ============================================================================
#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check/shift_check.hpp"
#include "fit/shift_interpolation.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

const Grid seven_by_seven{{0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5},
                          {0.0005, 0.001, 0.003, 0.007, 0.018, 0.045, 0.11}};

const Grid three_by_two{{0.1, 0.3, 0.7}, {0.002, 0.010}};

// shift table whose corners all differ
const Table2 shift_table{three_by_two, {{-0.020, -0.012}, {-0.031, -0.017}, {-0.055, -0.026}}};

const Grid three_by_three{{0.1, 0.3, 0.7}, {0.002, 0.010, 0.030}};

const Table2 shift_table_3x3{three_by_three,
                             {{-0.020, -0.012, -0.008}, {-0.031, -0.017, -0.010}, {-0.055, -0.026, -0.013}}};

// sample whose direct shift is off the interpolated one by error_ns
ShiftSample sample_off(const std::string& label, ShiftMiddle middle, double direct_ns, double error_ns,
                       const Table2& table = shift_table) {
    const double interpolated = shift_at(table, middle.slew_ns, middle.load_pf);
    return {label, middle, &table, direct_ns, direct_ns - (interpolated + error_ns)};
}

void expect_points(const std::vector<double>& actual, const std::vector<double>& expected) {
    ASSERT_EQ(actual.size(), expected.size());
    for (std::size_t i = 0; i < actual.size(); ++i)
        EXPECT_DOUBLE_EQ(actual[i], expected[i]);
}

bool is_node(const std::vector<double>& axis, double value) {
    for (double node : axis)
        if (node == value)
            return true;
    return false;
}

bool is_middle(const std::vector<double>& axis, double value) {
    for (std::size_t i = 0; i + 1 < axis.size(); ++i)
        if (value == 0.5 * (axis[i] + axis[i + 1]))
            return true;
    return false;
}

}  // namespace

// ============================================================================
// segment middles
// ============================================================================

TEST(FitShiftCheck, MiddlesOfSevenBySeven) {
    const std::vector<ShiftMiddle> middles = shift_middles(seven_by_seven);
    ASSERT_EQ(middles.size(), 84u);

    int slew_middles = 0;
    for (std::size_t i = 0; i < middles.size(); ++i) {
        const ShiftMiddle& middle = middles[i];
        if (middle.slew_middle) {
            ++slew_middles;
            EXPECT_TRUE(is_middle(seven_by_seven.slews_ns, middle.slew_ns)) << i;
            EXPECT_TRUE(is_node(seven_by_seven.loads_pf, middle.load_pf)) << i;
        } else {
            EXPECT_TRUE(is_node(seven_by_seven.slews_ns, middle.slew_ns)) << i;
            EXPECT_TRUE(is_middle(seven_by_seven.loads_pf, middle.load_pf)) << i;
        }
        if (i > 0) {
            const ShiftMiddle& before = middles[i - 1];
            EXPECT_TRUE(before.slew_ns < middle.slew_ns ||
                        (before.slew_ns == middle.slew_ns && before.load_pf < middle.load_pf))
                << i;
        }
    }
    EXPECT_EQ(slew_middles, 42);
}

TEST(FitShiftCheck, MiddlesOfThreeByTwo) {
    const std::vector<ShiftMiddle> middles = shift_middles(three_by_two);
    const std::vector<ShiftMiddle> expected = {
        {0.1, 0.006, false}, {0.2, 0.002, true},   {0.2, 0.010, true}, {0.3, 0.006, false},
        {0.5, 0.002, true},  {0.5, 0.010, true},   {0.7, 0.006, false},
    };
    ASSERT_EQ(middles.size(), expected.size());
    for (std::size_t i = 0; i < middles.size(); ++i) {
        EXPECT_DOUBLE_EQ(middles[i].slew_ns, expected[i].slew_ns) << i;
        EXPECT_DOUBLE_EQ(middles[i].load_pf, expected[i].load_pf) << i;
        EXPECT_EQ(middles[i].slew_middle, expected[i].slew_middle) << i;
    }
}

TEST(FitShiftCheck, MiddlesRejectBadGrid) {
    EXPECT_THROW(shift_middles(Grid{{0.1}, {0.002, 0.010}}), std::invalid_argument);
    EXPECT_THROW(shift_middles(Grid{{0.1, 0.3}, {0.010, 0.002}}), std::invalid_argument);
    EXPECT_THROW(shift_middles(Grid{{0.1, std::nan("")}, {0.002, 0.010}}), std::invalid_argument);
}

// ============================================================================
// shift interpolation
// ============================================================================

namespace {

// A sample whose direct shift is the hand value gives no error, and one whose
// direct shift is the bilinear value gives their difference.
void expect_interpolated_as(const ShiftMiddle& middle, double hand_ns) {
    const double bilinear = shift_table_3x3.at(middle.slew_ns, middle.load_pf);
    ASSERT_GT(std::fabs(hand_ns - bilinear), 4e-5);

    // 80 ps delay, bound 4 ps
    const ShiftSample hand{"cell_fall x2=+1", middle, &shift_table_3x3, 0.080, 0.080 - hand_ns};
    EXPECT_LT(check_shift(three_by_three, {hand}, 0.2).worst_share, 1e-9);

    const ShiftSample chord{"cell_fall x2=+1", middle, &shift_table_3x3, 0.080, 0.080 - bilinear};
    EXPECT_NEAR(check_shift(three_by_three, {chord}, 0.2).worst_share, std::fabs(hand_ns - bilinear) / 0.004, 1e-9);
}

}  // namespace

TEST(FitShiftCheck, SlewMiddleIsMonotoneCubic) {
    // Column at load 0.002 pF over slews 0.1, 0.3 and 0.7 ns, with widths 0.2
    // and 0.4 and secants -0.055 and -0.06. The first end takes its secant.
    const double h0 = 0.2, h1 = 0.4, d0 = -0.055, d1 = -0.06;
    const double m0 = d0;
    const double m1 = ((2 * h1 + h0) + (h1 + 2 * h0)) / ((2 * h1 + h0) / d0 + (h1 + 2 * h0) / d1);

    // Hermite basis at the middle of the first segment
    const double hand = 0.5 * -0.020 + 0.125 * h0 * m0 + 0.5 * -0.031 - 0.125 * h0 * m1;
    expect_interpolated_as({0.2, 0.002, true}, hand);
}

TEST(FitShiftCheck, LoadMiddleInLastIntervalIsMonotoneCubic) {
    // Row at slew 0.3 ns over loads 0.002, 0.010 and 0.030 pF, with widths
    // 0.008 and 0.020 and secants 1.75 and 0.35. The last end takes its
    // secant.
    const double h0 = 0.008, h1 = 0.020, d0 = 1.75, d1 = 0.35;
    const double m1 = ((2 * h1 + h0) + (h1 + 2 * h0)) / ((2 * h1 + h0) / d0 + (h1 + 2 * h0) / d1);
    const double m2 = d1;

    // Hermite basis at the middle of the last segment
    const double hand = 0.5 * -0.017 + 0.125 * h1 * m1 + 0.5 * -0.010 - 0.125 * h1 * m2;
    expect_interpolated_as({0.3, 0.020, false}, hand);
}

// ============================================================================
// check against direct shifts
// ============================================================================

TEST(FitShiftCheck, InterpolatedShiftGivesZero) {
    std::vector<ShiftSample> samples;
    for (const ShiftMiddle& middle : shift_middles(three_by_two))
        samples.push_back(sample_off("cell_fall x1=+1", middle, 0.08, 0.0));

    const ShiftCheck check = check_shift(three_by_two, samples, 0.20);
    EXPECT_EQ(check.samples, 7);
    EXPECT_LT(check.worst_share, 1e-12);
    EXPECT_TRUE(check.added_slews_ns.empty());
    EXPECT_TRUE(check.added_loads_pf.empty());
}

TEST(FitShiftCheck, PastThresholdOnPercentSideAddsSlew) {
    // 200 ps delay, bound 10 ps, limit 2.5 ps at a threshold of 0.25
    const ShiftMiddle middle{0.5, 0.010, true};
    const ShiftCheck over = check_shift(three_by_two, {sample_off("cell_fall x1=+1", middle, 0.200, 0.0025 * 1.001)}, 0.25);
    EXPECT_NEAR(over.worst_share, 0.25025, 1e-9);
    expect_points(over.added_slews_ns, {0.5});
    EXPECT_TRUE(over.added_loads_pf.empty());

    const ShiftCheck inside = check_shift(three_by_two, {sample_off("cell_fall x1=+1", middle, 0.200, 0.0025 * 0.999)}, 0.25);
    EXPECT_NEAR(inside.worst_share, 0.24975, 1e-9);
    EXPECT_TRUE(inside.added_slews_ns.empty());
    EXPECT_TRUE(inside.added_loads_pf.empty());
}

TEST(FitShiftCheck, PastThresholdOnFloorSideAddsLoad) {
    // 20 ps delay, bound 2 ps, limit 0.5 ps at a threshold of 0.25
    const ShiftMiddle middle{0.3, 0.006, false};
    const ShiftCheck over = check_shift(three_by_two, {sample_off("cell_rise x3=-1", middle, 0.020, -0.0005 * 1.001)}, 0.25);
    EXPECT_NEAR(over.worst_share, 0.25025, 1e-9);
    EXPECT_TRUE(over.added_slews_ns.empty());
    expect_points(over.added_loads_pf, {0.006});

    const ShiftCheck inside = check_shift(three_by_two, {sample_off("cell_rise x3=-1", middle, 0.020, -0.0005 * 0.999)}, 0.25);
    EXPECT_NEAR(inside.worst_share, 0.24975, 1e-9);
    EXPECT_TRUE(inside.added_slews_ns.empty());
    EXPECT_TRUE(inside.added_loads_pf.empty());
}

TEST(FitShiftCheck, AddedPointsAreSortedAndUnique) {
    const std::vector<ShiftSample> samples = {
        sample_off("cell_fall x1=+1", {0.5, 0.002, true}, 0.1, 0.004),
        sample_off("cell_fall x1=-1", {0.5, 0.010, true}, 0.1, 0.004),
        sample_off("cell_fall x2=+1", {0.2, 0.010, true}, 0.1, -0.004),
        sample_off("cell_fall x2=-1", {0.7, 0.006, false}, 0.1, 0.004),
        sample_off("cell_fall x3=+1", {0.1, 0.006, false}, 0.1, 0.004),
    };
    const ShiftCheck check = check_shift(three_by_two, samples, 0.20);
    EXPECT_EQ(check.samples, 5);
    expect_points(check.added_slews_ns, {0.2, 0.5});
    expect_points(check.added_loads_pf, {0.006});
}

TEST(FitShiftCheck, WorstIsSameInBothOrders) {
    const ShiftSample small = sample_off("cell_fall x1=+1", {0.2, 0.002, true}, 0.1, 0.0005);
    const ShiftSample large = sample_off("cell_fall x4=-1", {0.3, 0.006, false}, 0.1, -0.002);

    for (const auto& samples : {std::vector<ShiftSample>{small, large}, std::vector<ShiftSample>{large, small}}) {
        const ShiftCheck check = check_shift(three_by_two, samples, 0.9);
        EXPECT_NEAR(check.worst_share, 0.4, 1e-9);
        EXPECT_NE(check.worst_at.find("cell_fall x4=-1"), std::string::npos) << check.worst_at;
        EXPECT_NE(check.worst_at.find("slew 0.3 ns"), std::string::npos) << check.worst_at;
        EXPECT_NE(check.worst_at.find("load 0.006 pF"), std::string::npos) << check.worst_at;
        EXPECT_TRUE(check.added_slews_ns.empty());
        EXPECT_TRUE(check.added_loads_pf.empty());
    }
}

TEST(FitShiftCheck, RejectsTableOverOtherGrid) {
    const Table2 other{Grid{{0.1, 0.3, 0.8}, {0.002, 0.010}}, shift_table.values};
    const ShiftSample sample{"cell_fall x1=+1", {0.2, 0.002, true}, &other, 0.1, 0.12};
    EXPECT_THROW(check_shift(three_by_two, {sample}, 0.2), std::invalid_argument);

    const ShiftSample missing{"cell_fall x1=+1", {0.2, 0.002, true}, nullptr, 0.1, 0.12};
    EXPECT_THROW(check_shift(three_by_two, {missing}, 0.2), std::invalid_argument);
}

TEST(FitShiftCheck, RejectsNonFiniteValues) {
    ShiftSample direct = sample_off("cell_fall x1=+1", {0.2, 0.002, true}, 0.1, 0.0);
    direct.direct_ns = std::nan("");
    expect_throw_with([&] { check_shift(three_by_two, {direct}, 0.2); }, "not a number");

    ShiftSample nominal = sample_off("cell_fall x1=+1", {0.2, 0.002, true}, 0.1, 0.0);
    nominal.nominal_ns = INFINITY;
    expect_throw_with([&] { check_shift(three_by_two, {nominal}, 0.2); }, "not a number");

    Table2 garbled = shift_table;
    garbled.values[1][0] = std::nan("");
    const ShiftSample table{"cell_fall x1=+1", {0.2, 0.002, true}, &garbled, 0.1, 0.12};
    EXPECT_THROW(check_shift(three_by_two, {table}, 0.2), std::invalid_argument);
}

TEST(FitShiftCheck, RejectsPointThatIsNoMiddle) {
    const ShiftSample off_middle{"cell_fall x1=+1", {0.25, 0.002, true}, &shift_table, 0.1, 0.12};
    EXPECT_THROW(check_shift(three_by_two, {off_middle}, 0.2), std::invalid_argument);

    // a slew middle named as a load middle
    const ShiftSample wrong_axis{"cell_fall x1=+1", {0.2, 0.002, false}, &shift_table, 0.1, 0.12};
    EXPECT_THROW(check_shift(three_by_two, {wrong_axis}, 0.2), std::invalid_argument);

    // a node is no middle
    const ShiftSample node{"cell_fall x1=+1", {0.3, 0.010, true}, &shift_table, 0.1, 0.12};
    EXPECT_THROW(check_shift(three_by_two, {node}, 0.2), std::invalid_argument);
}

TEST(FitShiftCheck, RejectsEmptyListAndBadThreshold) {
    EXPECT_THROW(check_shift(three_by_two, {}, 0.2), std::invalid_argument);

    const ShiftSample sample = sample_off("cell_fall x1=+1", {0.2, 0.002, true}, 0.1, 0.0);
    EXPECT_THROW(check_shift(three_by_two, {sample}, 0.0), std::invalid_argument);
    EXPECT_THROW(check_shift(three_by_two, {sample}, std::nan("")), std::invalid_argument);
}

// ============================================================================
// added points with the written index
// ============================================================================

namespace {

const std::vector<double> sub_axis{0.1, 0.3, 0.7, 1.5};
const std::vector<double> index_axis{0.1, 0.15, 0.2, 0.25, 0.3, 0.5, 0.7, 1.0, 1.5};

}  // namespace

TEST(FitShiftCheck, MiddleAddsIndexPointsInsideItsSegment) {
    expect_points(with_index_points(sub_axis, {0.2}, index_axis), {0.15, 0.2, 0.25});
    expect_points(with_index_points(sub_axis, {1.1}, index_axis), {1.0, 1.1});

    // a segment with no index point inside adds its middle alone
    expect_points(with_index_points(sub_axis, {0.5}, {0.1, 0.3, 0.7, 1.5}), {0.5});

    // no middle, nothing added
    EXPECT_TRUE(with_index_points(sub_axis, {}, index_axis).empty());
}

TEST(FitShiftCheck, IndexPointsAtSegmentEndsAreNotAdded) {
    // within 1e-9 of an end counts as the end, 1e-6 inside does not
    const std::vector<double> near_ends{0.1 + 1e-12, 0.3 - 1e-12, 0.3 * (1 - 1e-6), 0.7};
    expect_points(with_index_points(sub_axis, {0.2}, near_ends), {0.2, 0.3 * (1 - 1e-6)});

    const std::vector<double> just_inside{0.1 * (1 + 1e-6), 0.3, 0.7};
    expect_points(with_index_points(sub_axis, {0.2}, just_inside), {0.1 * (1 + 1e-6), 0.2});
}

TEST(FitShiftCheck, MiddlesInTwoSegments) {
    const std::vector<double> added = with_index_points(sub_axis, {0.2, 1.1}, index_axis);
    expect_points(added, {0.15, 0.2, 0.25, 1.0, 1.1});
    EXPECT_EQ(std::count(added.begin(), added.end(), 0.5), 0);
}

TEST(FitShiftCheck, AddedIndexPointsMergedAndSorted) {
    // the middle 0.2 is also an index point, and 0.2 (1 + 1e-12) is the same value
    const std::vector<double> index{0.1, 0.15, 0.2 * (1 + 1e-12), 0.2, 0.25, 0.3, 1.0, 1.5};
    const std::vector<double> expected{0.15, 0.2, 0.25, 1.0, 1.1};
    expect_points(with_index_points(sub_axis, {1.1, 0.2}, index), expected);
    expect_points(with_index_points(sub_axis, {0.2, 1.1}, index), expected);
    expect_points(with_index_points(sub_axis, {0.2, 1.1, 0.2}, index), expected);
}

TEST(FitShiftCheck, MiddleOutsideAxisThrows) {
    expect_throw_with([] { with_index_points(sub_axis, {0.05}, index_axis); }, "outside the sub-grid");
    expect_throw_with([] { with_index_points(sub_axis, {1.6}, index_axis); }, "outside the sub-grid");
    expect_throw_with([] { with_index_points(sub_axis, {0.2, 1.6}, index_axis); }, "outside the sub-grid");
    expect_throw_with([] { with_index_points(sub_axis, {std::nan("")}, index_axis); }, "outside the sub-grid");

    // the last node is past the last segment, a hair below it is not
    expect_throw_with([] { with_index_points(sub_axis, {1.5}, index_axis); }, "outside the sub-grid");
    expect_points(with_index_points(sub_axis, {1.5 * (1 - 1e-6)}, index_axis), {1.0, 1.5 * (1 - 1e-6)});
}

// ============================================================================
// refinement to the share, verdict at the threshold
// ============================================================================

namespace {

const Grid refined_index{{0.1, 0.2, 0.25, 0.3, 0.5, 0.7}, {0.002, 0.004, 0.010}};

// The action must throw an invalid_argument whose message holds part.
void expect_invalid_with(const std::function<void()>& action, const std::string& part) {
    try {
        action();
        FAIL() << "expected an exception naming '" << part << "'";
    } catch (const std::invalid_argument& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

// 200 ps delay, bound 10 ps
ShiftCheck checked_at(const std::vector<std::pair<ShiftMiddle, double>>& shares, double share = 0.20) {
    std::vector<ShiftSample> samples;
    for (const auto& [middle, error_share] : shares)
        samples.push_back(sample_off("cell_fall x2=+1", middle, 0.200, 0.010 * error_share));
    return check_shift(three_by_two, samples, share);
}

}  // namespace

TEST(FitShiftCheck, MiddleJustOverShareAddsSegmentWithinThreshold) {
    const ShiftCheck over = checked_at({{{0.2, 0.010, true}, 0.20 * 1.001}});
    EXPECT_DOUBLE_EQ(over.share, 0.20);
    const ShiftStep step = next_shift_step(over, three_by_two, refined_index, 0, 3, 0.24);
    EXPECT_FALSE(step.settled);
    EXPECT_TRUE(step.within);
    expect_points(step.slews_ns, {0.2, 0.25});
    EXPECT_TRUE(step.loads_pf.empty());

    const ShiftCheck under = checked_at({{{0.2, 0.010, true}, 0.20 * 0.999}});
    const ShiftStep settled = next_shift_step(under, three_by_two, refined_index, 0, 3, 0.24);
    EXPECT_TRUE(settled.settled);
    EXPECT_TRUE(settled.within);
    EXPECT_TRUE(settled.slews_ns.empty());
    EXPECT_TRUE(settled.loads_pf.empty());
}

TEST(FitShiftCheck, LastRoundJudgedAtThreshold) {
    const ShiftMiddle middle{0.3, 0.006, false};
    const ShiftStep over = next_shift_step(checked_at({{middle, 0.24 * 1.001}}), three_by_two, refined_index, 3, 3, 0.24);
    EXPECT_TRUE(over.settled);
    EXPECT_FALSE(over.within);
    EXPECT_TRUE(over.loads_pf.empty());

    const ShiftStep under = next_shift_step(checked_at({{middle, 0.24 * 0.999}}), three_by_two, refined_index, 3, 3, 0.24);
    EXPECT_TRUE(under.settled);
    EXPECT_TRUE(under.within);
    EXPECT_TRUE(under.loads_pf.empty());
}

TEST(FitShiftCheck, FullRoundsAddEverySegment) {
    const ShiftCheck check = checked_at({{{0.2, 0.002, true}, 0.5}, {{0.5, 0.010, true}, 0.3}, {{0.7, 0.006, false}, 0.25}});
    for (int rounds_done : {0, 1}) {
        const ShiftStep step = next_shift_step(check, three_by_two, refined_index, rounds_done, 3, 0.24);
        EXPECT_FALSE(step.settled) << rounds_done;
        EXPECT_FALSE(step.within) << rounds_done;
        expect_points(step.slews_ns, {0.2, 0.25, 0.5});
        expect_points(step.loads_pf, {0.004, 0.006});
    }
}

TEST(FitShiftCheck, LaterRoundAddsOneSegmentPerAxisOnly) {
    // one slew segment and one load segment, in both orders
    const std::pair<ShiftMiddle, double> slew{{0.2, 0.002, true}, 0.26};
    const std::pair<ShiftMiddle, double> load{{0.1, 0.006, false}, 0.21};
    for (const auto& shares : {std::vector{slew, load}, std::vector{load, slew}}) {
        const ShiftStep step = next_shift_step(checked_at(shares), three_by_two, refined_index, 2, 3, 0.24);
        EXPECT_FALSE(step.settled);
        EXPECT_FALSE(step.within);
        expect_points(step.slews_ns, {0.2, 0.25});
        expect_points(step.loads_pf, {0.004, 0.006});
    }

    // two slew segments over the share end the refinement, judged at the threshold
    const std::pair<ShiftMiddle, double> second{{0.5, 0.010, true}, 0.22};
    for (const auto& shares : {std::vector{slew, second}, std::vector{second, slew}}) {
        const ShiftStep step = next_shift_step(checked_at(shares), three_by_two, refined_index, 2, 3, 0.24);
        EXPECT_TRUE(step.settled);
        EXPECT_FALSE(step.within);
        EXPECT_TRUE(step.slews_ns.empty());
        EXPECT_TRUE(step.loads_pf.empty());
    }
    const std::pair<ShiftMiddle, double> second_within{{0.5, 0.010, true}, 0.22};
    const std::pair<ShiftMiddle, double> slew_within{{0.2, 0.002, true}, 0.23};
    const ShiftStep within = next_shift_step(checked_at({slew_within, second_within}), three_by_two, refined_index, 2, 3, 0.24);
    EXPECT_TRUE(within.settled);
    EXPECT_TRUE(within.within);

    // with the round limit reached, one segment adds nothing
    const ShiftStep limit = next_shift_step(checked_at({slew}), three_by_two, refined_index, 2, 2, 0.24);
    EXPECT_TRUE(limit.settled);
    EXPECT_TRUE(limit.slews_ns.empty());
}

TEST(FitShiftCheck, StepRefusesGarbledInput) {
    const ShiftCheck check = checked_at({{{0.2, 0.002, true}, 0.1}});
    expect_invalid_with([&] { next_shift_step(ShiftCheck{}, three_by_two, refined_index, 0, 3, 0.24); }, "no result");
    expect_invalid_with([&] { next_shift_step(check, three_by_two, refined_index, 0, 3, 0.0); }, "threshold");
    expect_invalid_with([&] { next_shift_step(check, three_by_two, refined_index, 0, 3, std::nan("")); }, "threshold");

    // a share above the threshold would judge before it refines
    expect_invalid_with([&] { next_shift_step(check, three_by_two, refined_index, 0, 3, 0.19); }, "within the threshold");

    expect_invalid_with([&] { next_shift_step(check, three_by_two, refined_index, 4, 3, 0.24); }, "round 4 of at most 3");
    expect_invalid_with([&] { next_shift_step(check, three_by_two, refined_index, -1, 3, 0.24); }, "round -1");

    ShiftCheck garbled = check;
    garbled.worst_share = std::nan("");
    expect_invalid_with([&] { next_shift_step(garbled, three_by_two, refined_index, 0, 3, 0.24); }, "no result");

    const Grid unsorted{{0.1, 0.3, 0.2}, {0.002, 0.010}};
    EXPECT_THROW(next_shift_step(check, three_by_two, unsorted, 0, 3, 0.24), std::invalid_argument);
}
