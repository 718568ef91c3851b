// ============================================================================
// test_check_window_check.cpp : tests of the windowed against fixed check
// ============================================================================
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check/window_check.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

constexpr double ps = 1e-12;

// 200 ps rise delay, 100 ps rise transition, 300 ps fall delay, 40 ps fall
// transition; the bound is 10, 5, 15 and 2 ps
WindowCase even_case(const std::string& cell) {
    WindowCase item;
    item.cell = cell;
    item.group = "A to Y, negative";
    item.state = "none";
    item.x = {2, 2, 2, 2};
    item.slew_ns = 0.01;
    item.load_pf = 0.0005;
    item.fixed = {200 * ps, 100 * ps, 300 * ps, 40 * ps};
    item.windowed = item.fixed;
    return item;
}

}  // namespace

TEST(FitWindowCheck, EqualRunsShareNothing) {
    const WindowCheck check = check_windows({even_case("inv_1")}, 0.10);
    EXPECT_TRUE(check.pass);
    EXPECT_DOUBLE_EQ(check.worst.share, 0.0);
    ASSERT_EQ(check.cases.size(), 1u);
}

TEST(FitWindowCheck, ShareOfTheBoundAtTheFixedFigure) {
    WindowCase item = even_case("inv_1");
    item.windowed[2] = 301.2 * ps;  // 1.2 ps of 15 ps
    item.windowed[3] = 40.1 * ps;   // 0.1 ps of the 2 ps floor
    const WindowCheck check = check_windows({item}, 0.10);
    EXPECT_NEAR(check.worst.share, 0.08, 1e-9);
    EXPECT_EQ(check.worst.figure, 2u);
    EXPECT_TRUE(check.pass);
}

TEST(FitWindowCheck, JustPastTheLimitMisses) {
    WindowCase inside = even_case("inv_1");
    inside.windowed[0] = 200.999 * ps;  // 0.0999 of 10 ps
    EXPECT_TRUE(check_windows({inside}, 0.10).pass);
    WindowCase past = even_case("inv_1");
    past.windowed[0] = 198.999 * ps;  // 0.1001 of 10 ps, windowed faster
    const WindowCheck check = check_windows({past}, 0.10);
    EXPECT_FALSE(check.pass);
    EXPECT_NEAR(check.worst.share, 0.1001, 1e-9);
}

TEST(FitWindowCheck, WorstCaseInBothOrders) {
    WindowCase small = even_case("inv_1");
    small.windowed[1] = 101 * ps;  // 0.2
    WindowCase large = even_case("a21oi_1");
    large.windowed[3] = 40.6 * ps;  // 0.3
    for (const bool large_first : {false, true}) {
        const std::vector<WindowCase> cases = large_first ? std::vector<WindowCase>{large, small}
                                                          : std::vector<WindowCase>{small, large};
        const WindowCheck check = check_windows(cases, 0.25);
        EXPECT_FALSE(check.pass);
        EXPECT_NEAR(check.worst.share, 0.3, 1e-9);
        EXPECT_EQ(cases[check.worst.item].cell, "a21oi_1");
        EXPECT_EQ(check.worst.figure, 3u);
        EXPECT_NEAR(check.cases[large_first ? 1 : 0].share, 0.2, 1e-9);
        EXPECT_EQ(check.cases[large_first ? 1 : 0].figure, 1u);
    }
}

TEST(FitWindowCheck, WorstFigureInBothOrders) {
    WindowCase item = even_case("inv_1");
    item.windowed[0] = 202 * ps;  // 0.2
    item.windowed[2] = 304.5 * ps;  // 0.3
    EXPECT_EQ(check_windows({item}, 0.5).worst.figure, 2u);
    item.windowed[0] = 204 * ps;  // 0.4
    EXPECT_EQ(check_windows({item}, 0.5).worst.figure, 0u);
}

TEST(FitWindowCheck, NegativeDelayIsJudged) {
    // the output crosses mid-rail before the input does; the bound is the 2 ps floor
    WindowCase item = even_case("inv_1");
    item.fixed[2] = -12 * ps;
    item.windowed[2] = -12.1 * ps;
    const WindowCheck check = check_windows({item}, 0.10);
    EXPECT_NEAR(check.worst.share, 0.05, 1e-9);
    EXPECT_EQ(check.worst.figure, 2u);
    EXPECT_TRUE(check.pass);
}

TEST(FitWindowCheck, MissingOrGarbledFiguresThrow) {
    EXPECT_THROW(check_windows({}, 0.10), std::runtime_error);
    for (const double bad : {std::nan(""), 0.0, -20 * ps, std::numeric_limits<double>::infinity()}) {
        WindowCase fixed_bad = even_case("inv_1");
        fixed_bad.fixed[1] = bad;
        expect_throw_with([&] { check_windows({fixed_bad}, 0.10); }, "not a positive time");
        WindowCase windowed_bad = even_case("inv_1");
        windowed_bad.windowed[3] = bad;
        expect_throw_with([&] { check_windows({windowed_bad}, 0.10); }, "not a positive time");
    }
    for (const double bad : {std::nan(""), std::numeric_limits<double>::infinity()}) {
        WindowCase delay_bad = even_case("inv_1");
        delay_bad.windowed[0] = bad;
        expect_throw_with([&] { check_windows({delay_bad}, 0.10); }, "is not a number");
    }
    EXPECT_THROW(check_windows({even_case("inv_1")}, 0.0), std::runtime_error);
    EXPECT_THROW(check_windows({even_case("inv_1")}, std::nan("")), std::runtime_error);
}

TEST(FitWindowCheck, PlacesAreTheFirstPointAndTheLastMiddle) {
    const std::vector<double> places = window_check_places({0.01, 0.1, 0.5, 1.5});
    ASSERT_EQ(places.size(), window_check_places_per_axis);
    EXPECT_DOUBLE_EQ(places[0], 0.01);
    EXPECT_DOUBLE_EQ(places[1], 1.0);
    const std::vector<double> two = window_check_places({0.2, 0.4});
    EXPECT_DOUBLE_EQ(two[0], 0.2);
    EXPECT_NEAR(two[1], 0.3, 1e-15);
    expect_throw_with([] { window_check_places({0.2}); }, "at least two");
    expect_throw_with([] { window_check_places({}); }, "at least two");
    EXPECT_EQ(window_check_points().size(), 3u);
}
