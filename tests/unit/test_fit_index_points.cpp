// ============================================================================
// test_fit_index_points.cpp : tests of index points and their refinement
// ============================================================================
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

#include "fit/index_points.hpp"

using namespace approxeffort;

namespace {

const Grid two_by_two{{0.01, 0.5}, {0.001, 0.05}};

Table2 refined_table(const Grid& index, const std::function<double(double, double)>& value) {
    Table2 table{{refine_axis(index.slews_ns), refine_axis(index.loads_pf)}, {}};
    for (double slew : table.grid.slews_ns) {
        table.values.emplace_back();
        for (double load : table.grid.loads_pf)
            table.values.back().push_back(value(slew, load));
    }
    return table;
}

// deviation that makes error / bound equal the share at a value of base + deviation,
// with the bound at 5%
double deviation_for(double share, double base) { return 0.05 * share * base / (1 - 0.05 * share); }

Table2 flat_with_bump(double share, std::size_t slew, std::size_t load) {
    Table2 table = refined_table(two_by_two, [](double, double) { return 1.0; });
    table.values[slew][load] += deviation_for(share, 1.0);
    return table;
}

void expect_points(const std::vector<double>& actual, const std::vector<double>& expected) {
    ASSERT_EQ(actual.size(), expected.size());
    for (std::size_t i = 0; i < actual.size(); ++i)
        EXPECT_DOUBLE_EQ(actual[i], expected[i]);
}

}  // namespace

TEST(FitIndexPoints, RefineAxisAddsMiddles) {
    const std::vector<double> refined = refine_axis({0.01, 0.1, 0.5});
    ASSERT_EQ(refined.size(), 5u);
    EXPECT_DOUBLE_EQ(refined[0], 0.01);
    EXPECT_DOUBLE_EQ(refined[1], 0.055);
    EXPECT_DOUBLE_EQ(refined[2], 0.1);
    EXPECT_DOUBLE_EQ(refined[3], 0.3);
    EXPECT_DOUBLE_EQ(refined[4], 0.5);
}

TEST(FitIndexPoints, RefineAxisRejectsBadIndex) {
    EXPECT_THROW(refine_axis({0.1}), std::invalid_argument);
    EXPECT_THROW(refine_axis({0.1, 0.1}), std::invalid_argument);
    EXPECT_THROW(refine_axis({0.2, 0.1}), std::invalid_argument);
    EXPECT_THROW(refine_axis({0.1, std::nan("")}), std::invalid_argument);
}

TEST(FitIndexPoints, BilinearTableAddsNothing) {
    const Grid index{{0.01, 0.1, 0.5}, {0.001, 0.01, 0.05}};
    const Table2 refined = refined_table(index, [](double s, double l) { return 0.1 + 0.3 * s + 2 * l + 5 * s * l; });
    const InterpolationCheck check = check_interpolation(index, refined);
    EXPECT_EQ(check.points_checked, 25 - 9);
    EXPECT_LT(check.worst_share, 1e-9);
    EXPECT_TRUE(check.added_slews_ns.empty());
    EXPECT_TRUE(check.added_loads_pf.empty());
}

TEST(FitIndexPoints, LoadBendAddsLoadMiddleOnly) {
    const Table2 refined = refined_table(two_by_two, [](double s, double l) { return 0.02 + 0.2 * s + 0.5 * std::sqrt(l); });
    const InterpolationCheck check = check_interpolation(two_by_two, refined);
    EXPECT_EQ(check.points_checked, 5);
    EXPECT_GT(check.worst_share, 0.30);
    EXPECT_TRUE(check.added_slews_ns.empty());
    ASSERT_EQ(check.added_loads_pf.size(), 1u);
    EXPECT_DOUBLE_EQ(check.added_loads_pf[0], 0.0255);
}

TEST(FitIndexPoints, SlewBendAddsSlewMiddleOnly) {
    const Table2 refined = refined_table(two_by_two, [](double s, double l) { return 0.02 + 3 * l + 0.5 * std::sqrt(s); });
    const InterpolationCheck check = check_interpolation(two_by_two, refined);
    EXPECT_TRUE(check.added_loads_pf.empty());
    ASSERT_EQ(check.added_slews_ns.size(), 1u);
    EXPECT_DOUBLE_EQ(check.added_slews_ns[0], 0.255);
}

TEST(FitIndexPoints, JustPastShareAddsPoint) {
    const InterpolationCheck check = check_interpolation(two_by_two, flat_with_bump(0.301, 0, 1));
    EXPECT_NEAR(check.worst_share, 0.301, 1e-9);
    EXPECT_DOUBLE_EQ(check.worst_slew_ns, 0.01);
    EXPECT_DOUBLE_EQ(check.worst_load_pf, 0.0255);
    EXPECT_TRUE(check.added_slews_ns.empty());
    expect_points(check.added_loads_pf, std::vector<double>{0.0255});
}

TEST(FitIndexPoints, JustUnderShareAddsNothing) {
    const InterpolationCheck check = check_interpolation(two_by_two, flat_with_bump(0.299, 0, 1));
    EXPECT_NEAR(check.worst_share, 0.299, 1e-9);
    EXPECT_TRUE(check.added_slews_ns.empty());
    EXPECT_TRUE(check.added_loads_pf.empty());
}

TEST(FitIndexPoints, OtherShareIsHonoured) {
    const InterpolationCheck check = check_interpolation(two_by_two, flat_with_bump(0.299, 0, 1), 0.2);
    expect_points(check.added_loads_pf, std::vector<double>{0.0255});
    EXPECT_THROW(check_interpolation(two_by_two, flat_with_bump(0.299, 0, 1), 0.0), std::invalid_argument);
}

TEST(FitIndexPoints, FloorOfTwoPicosecondsApplies) {
    // At 10 ps, 5% is 0.5 ps, so the bound is the 2 ps floor: 0.5 ps is a share of 0.25.
    Table2 refined = refined_table(two_by_two, [](double, double) { return 0.010; });
    refined.values[1][0] += 0.0005;
    const InterpolationCheck under = check_interpolation(two_by_two, refined);
    EXPECT_NEAR(under.worst_share, 0.25, 1e-9);
    EXPECT_TRUE(under.added_slews_ns.empty());

    refined.values[1][0] = 0.010 + 0.000602;
    const InterpolationCheck past = check_interpolation(two_by_two, refined);
    EXPECT_NEAR(past.worst_share, 0.301, 1e-9);
    expect_points(past.added_slews_ns, std::vector<double>{0.255});
    EXPECT_TRUE(past.added_loads_pf.empty());
}

TEST(FitIndexPoints, WorstPointFollowsLargerError) {
    Table2 refined = flat_with_bump(0.20, 0, 1);
    refined.values[1][0] += deviation_for(0.25, 1.0);
    InterpolationCheck check = check_interpolation(two_by_two, refined);
    EXPECT_NEAR(check.worst_share, 0.25, 1e-9);
    EXPECT_DOUBLE_EQ(check.worst_slew_ns, 0.255);
    EXPECT_DOUBLE_EQ(check.worst_load_pf, 0.001);

    refined = flat_with_bump(0.25, 0, 1);
    refined.values[1][0] += deviation_for(0.20, 1.0);
    check = check_interpolation(two_by_two, refined);
    EXPECT_NEAR(check.worst_share, 0.25, 1e-9);
    EXPECT_DOUBLE_EQ(check.worst_slew_ns, 0.01);
    EXPECT_DOUBLE_EQ(check.worst_load_pf, 0.0255);
}

TEST(FitIndexPoints, CentreBumpAddsBothMiddles) {
    const InterpolationCheck check = check_interpolation(two_by_two, flat_with_bump(1.0, 1, 1));
    expect_points(check.added_slews_ns, std::vector<double>{0.255});
    expect_points(check.added_loads_pf, std::vector<double>{0.0255});
}

TEST(FitIndexPoints, CentreAddsAxisOfLargerOneAxisError) {
    // Values near 10 ps have the 2 ps bound. Centre error 0.35 of it; edges
    // in slew at 0.2 and in load at 0.1 leave one-axis errors of 0.15 (load)
    // and 0.25 (slew), both under the share, so only the slew middle is added.
    auto bumped = [](double slew_edges, double load_edges) {
        Table2 refined = refined_table(two_by_two, [](double, double) { return 0.010; });
        refined.values[1][1] += 0.35 * 0.002;
        refined.values[1][0] += slew_edges * 0.002;
        refined.values[1][2] += slew_edges * 0.002;
        refined.values[0][1] += load_edges * 0.002;
        refined.values[2][1] += load_edges * 0.002;
        return refined;
    };
    InterpolationCheck check = check_interpolation(two_by_two, bumped(0.2, 0.1));
    EXPECT_NEAR(check.worst_share, 0.35, 1e-9);
    expect_points(check.added_slews_ns, std::vector<double>{0.255});
    EXPECT_TRUE(check.added_loads_pf.empty());

    check = check_interpolation(two_by_two, bumped(0.1, 0.2));
    EXPECT_TRUE(check.added_slews_ns.empty());
    expect_points(check.added_loads_pf, std::vector<double>{0.0255});
}

TEST(FitIndexPoints, WrongRefinedGridThrows) {
    const Table2 on_index{two_by_two, {{1.0, 1.0}, {1.0, 1.0}}};
    EXPECT_THROW(check_interpolation(two_by_two, on_index), std::invalid_argument);

    Table2 shifted = flat_with_bump(0.1, 0, 1);
    shifted.grid.loads_pf[1] = 0.03;
    EXPECT_THROW(check_interpolation(two_by_two, shifted), std::invalid_argument);
}

TEST(FitIndexPoints, GarbledRefinedTableThrows) {
    Table2 refined = flat_with_bump(0.1, 0, 1);
    refined.values[2][2] = std::numeric_limits<double>::infinity();
    EXPECT_THROW(check_interpolation(two_by_two, refined), std::invalid_argument);
}

TEST(FitIndexPoints, MergePointsSortsAndDropsDuplicates) {
    const Grid merged = merge_points(two_by_two, {0.255, 0.1, 0.255}, {0.001, 0.0255});
    EXPECT_EQ(merged.slews_ns, (std::vector<double>{0.01, 0.1, 0.255, 0.5}));
    EXPECT_EQ(merged.loads_pf, (std::vector<double>{0.001, 0.0255, 0.05}));
    EXPECT_THROW(merge_points(two_by_two, {std::nan("")}, {}), std::invalid_argument);
    EXPECT_THROW(merge_points(Grid{{0.1}, {0.001, 0.05}}, {}, {}), std::invalid_argument);
}

namespace {

double load_bend(double s, double l) { return 0.02 + 0.1 * s + 0.5 * std::sqrt(l); }
double slew_bend(double s, double l) { return 0.02 + 2 * l + 0.5 * std::sqrt(s); }

}  // namespace

TEST(FitIndexPoints, RefinementConvergesWithinRounds) {
    int calls = 0;
    const RefinedSweep sweep = [&calls](const Grid& index) {
        ++calls;
        return std::vector<Table2>{refined_table(index, load_bend), refined_table(index, slew_bend)};
    };
    const Refinement refinement = refine_index(two_by_two, 10, sweep);
    EXPECT_TRUE(refinement.converged);
    EXPECT_EQ(calls, static_cast<int>(refinement.rounds.size()));
    EXPECT_GT(refinement.worst_share_before, 0.30);
    EXPECT_LE(refinement.worst_share_after, 0.30);
    EXPECT_FALSE(refinement.rounds.back().applied);

    // the first round takes points from both tables
    expect_points(refinement.rounds[0].slews_ns, std::vector<double>{0.255});
    expect_points(refinement.rounds[0].loads_pf, std::vector<double>{0.0255});
    EXPECT_TRUE(refinement.rounds[0].applied);
    EXPECT_GT(refinement.index.loads_pf.size(), 3u);
}

TEST(FitIndexPoints, RefinementTakesWorstTable) {
    const Table2 mild = flat_with_bump(0.10, 0, 1);
    const Table2 strong = flat_with_bump(0.20, 1, 0);
    for (const auto& tables : {std::vector<Table2>{mild, strong}, std::vector<Table2>{strong, mild}}) {
        const RefinedSweep sweep = [&tables](const Grid&) { return tables; };
        const Refinement refinement = refine_index(two_by_two, 3, sweep);
        EXPECT_TRUE(refinement.converged);
        EXPECT_NEAR(refinement.worst_share_before, 0.20, 1e-9);
        EXPECT_NEAR(refinement.rounds[0].worst_share, 0.20, 1e-9);
    }
}

TEST(FitIndexPoints, RefinementStopsAtRoundLimit) {
    int calls = 0;
    const RefinedSweep sweep = [&calls](const Grid& index) {
        ++calls;
        return std::vector<Table2>{refined_table(index, load_bend)};
    };
    const Refinement refinement = refine_index(two_by_two, 1, sweep);
    EXPECT_FALSE(refinement.converged);
    EXPECT_EQ(calls, 2);
    ASSERT_EQ(refinement.rounds.size(), 2u);
    EXPECT_TRUE(refinement.rounds[0].applied);
    EXPECT_FALSE(refinement.rounds[1].applied);
    EXPECT_FALSE(refinement.rounds[1].loads_pf.empty());
    expect_points(refinement.index.loads_pf, (std::vector<double>{0.001, 0.0255, 0.05}));
    EXPECT_GT(refinement.worst_share_after, 0.30);
    EXPECT_LT(refinement.worst_share_after, refinement.worst_share_before);
}

TEST(FitIndexPoints, RefinementWithNoRoundsOnlyChecks) {
    const RefinedSweep sweep = [](const Grid& index) { return std::vector<Table2>{refined_table(index, load_bend)}; };
    const Refinement refinement = refine_index(two_by_two, 0, sweep);
    EXPECT_EQ(refinement.index, two_by_two);
    ASSERT_EQ(refinement.rounds.size(), 1u);
    EXPECT_DOUBLE_EQ(refinement.worst_share_before, refinement.worst_share_after);
    EXPECT_THROW(refine_index(two_by_two, -1, sweep), std::invalid_argument);
}

TEST(FitIndexPoints, RefinementRejectsBadSweep) {
    const RefinedSweep empty = [](const Grid&) { return std::vector<Table2>{}; };
    EXPECT_THROW(refine_index(two_by_two, 3, empty), std::invalid_argument);
    const RefinedSweep coarse = [](const Grid& index) {
        return std::vector<Table2>{Table2{index, {{1.0, 1.0}, {1.0, 1.0}}}};
    };
    EXPECT_THROW(refine_index(two_by_two, 3, coarse), std::invalid_argument);
    EXPECT_THROW(refine_index(two_by_two, 3, RefinedSweep{}), std::invalid_argument);
}
