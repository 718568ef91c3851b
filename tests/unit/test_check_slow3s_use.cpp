// ============================================================================
// test_check_slow3s_use.cpp : tests of the whole-cell rule of slow3s
// ============================================================================
#include <limits>

#include <gtest/gtest.h>

#include "check/slow3s_use.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

const std::vector<std::string> keys{"A1-Y:negative_unate", "B1-Y:negative_unate"};
const std::vector<std::string> steps{"playback", "sigma"};

std::vector<Slow3sFigure> figures(double a1_playback, double b1_sigma) {
    return {{"playback", keys[0], "rise", "delay", a1_playback},
            {"playback", keys[1], "fall", "delay", 0.2},
            {"sigma", keys[0], "rise", "transition", 0.5},
            {"sigma", keys[1], "rise", "transition", b1_sigma}};
}

}  // namespace

TEST(CheckSlow3sUse, AtTheBoundKeepsTheCell) {
    EXPECT_TRUE(slow3s_misses(keys, steps, figures(1.0, 1.0), {}, {}).empty());
}

TEST(CheckSlow3sUse, JustPastTheBoundUnlistedStops) {
    expect_throw_with([] { slow3s_misses(keys, steps, figures(1.0001, 0.3), {}, {}); },
                      "A1-Y:negative_unate misses a slow3s gate (playback rise delay 1.000 of the bound)");
}

TEST(CheckSlow3sUse, ListedMissLeavesTheCellOut) {
    const auto reasons = slow3s_misses(keys, steps, figures(0.3, 1.25), {}, {keys[1]});
    ASSERT_EQ(reasons.size(), 1u);
    EXPECT_EQ(reasons[0], "B1-Y:negative_unate: sigma rise transition 1.250 of the bound");
}

// both groups miss, in either order of their figures
TEST(CheckSlow3sUse, EveryMissIsReportedInEitherOrder) {
    auto both = figures(1.5, 1.25);
    const auto forward = slow3s_misses(keys, steps, both, {}, {keys[0], keys[1]});
    std::reverse(both.begin(), both.end());
    const auto backward = slow3s_misses(keys, steps, both, {}, {keys[0], keys[1]});
    ASSERT_EQ(forward.size(), 2u);
    EXPECT_EQ(forward, backward);
}

TEST(CheckSlow3sUse, ListedGroupThatPassesStops) {
    expect_throw_with([] { slow3s_misses(keys, steps, figures(0.3, 0.3), {}, {keys[0]}); }, "passes every slow3s gate");
}

TEST(CheckSlow3sUse, ListedKeyOfNoGroupStops) {
    expect_throw_with([] { slow3s_misses(keys, steps, figures(0.3, 0.3), {}, {"A2-Y:negative_unate"}); },
                      "no group of the cell");
}

TEST(CheckSlow3sUse, FasterEntryIsAMiss) {
    const std::map<std::string, std::string> faster{{keys[0], "3 entries faster than tt"}};
    expect_throw_with([&] { slow3s_misses(keys, steps, figures(0.3, 0.3), faster, {}); }, "3 entries faster than tt");
    EXPECT_EQ(slow3s_misses(keys, steps, figures(0.3, 0.3), faster, {keys[0]}).size(), 1u);
}

TEST(CheckSlow3sUse, MissingOrGarbledFigureStops) {
    auto missing = figures(0.3, 0.3);
    missing.pop_back();
    expect_throw_with([&] { slow3s_misses(keys, steps, missing, {}, {}); }, "the slow3s sigma has no figure for B1");
    expect_throw_with([] { slow3s_misses(keys, steps, figures(std::numeric_limits<double>::quiet_NaN(), 0.3), {}, {}); },
                      "is no number");
    auto stranger = figures(0.3, 0.3);
    stranger.push_back({"sigma", "C-Y:negative_unate", "rise", "delay", 0.1});
    expect_throw_with([&] { slow3s_misses(keys, steps, stranger, {}, {}); }, "no group of the cell");
}
