// ============================================================================
// test_check_slow3s_sigma.cpp : tests of the direct 3-sigma figure
// ============================================================================
#include <cmath>
#include <limits>

#include <gtest/gtest.h>

#include "check/slow3s_sigma.hpp"
#include "test_support.hpp"

using namespace approxeffort;

// half differences 3, -4, 12 and 0 ps give 13 ps
TEST(CheckSlow3sSigma, RootSumOfHalfDifferences) {
    AxialRuns runs;
    runs.nominal_ns = 0.100;
    runs.plus_ns = {0.104, 0.096, 0.125, 0.101};
    runs.minus_ns = {0.098, 0.104, 0.101, 0.101};
    const SigmaFigure figure = sigma_from_axial(runs);
    EXPECT_NEAR(figure.half_differences_ns[0], 0.003, 1e-15);
    EXPECT_NEAR(figure.half_differences_ns[1], -0.004, 1e-15);
    EXPECT_NEAR(figure.half_differences_ns[2], 0.012, 1e-15);
    EXPECT_NEAR(figure.half_differences_ns[3], 0.0, 1e-15);
    EXPECT_NEAR(figure.three_sigma_ns, 0.013, 1e-15);
    EXPECT_NEAR(figure.reference_ns, 0.113, 1e-15);
}

// A sigma convention off by 2 (full instead of half differences) would give 26 ps.
TEST(CheckSlow3sSigma, SwappedPlusAndMinusGiveTheSameSigma) {
    AxialRuns runs;
    runs.nominal_ns = 0.1;
    runs.plus_ns = {0.104, 0.096, 0.125, 0.101};
    runs.minus_ns = {0.098, 0.104, 0.101, 0.101};
    AxialRuns swapped = runs;
    std::swap(swapped.plus_ns, swapped.minus_ns);
    EXPECT_NEAR(sigma_from_axial(swapped).three_sigma_ns, sigma_from_axial(runs).three_sigma_ns, 1e-15);
    EXPECT_NEAR(sigma_from_axial(swapped).half_differences_ns[2], -0.012, 1e-15);
}

TEST(CheckSlow3sSigma, RunThatIsNoNumberThrows) {
    AxialRuns runs;
    runs.nominal_ns = 0.1;
    runs.plus_ns = {0.1, 0.1, 0.1, 0.1};
    runs.minus_ns = {0.1, 0.1, std::numeric_limits<double>::quiet_NaN(), 0.1};
    expect_throw_with([&] { sigma_from_axial(runs); }, "x3");
    runs.minus_ns[2] = 0.1;
    runs.nominal_ns = std::numeric_limits<double>::infinity();
    expect_throw_with([&] { sigma_from_axial(runs); }, "nominal");
}

// ============================================================================
// entries
// ============================================================================

namespace {
const Grid written{{0.01, 0.05, 0.1, 0.3, 0.6, 1.0, 1.5}, {0.001, 0.002, 0.004, 0.008, 0.016}};
}

TEST(CheckSlow3sSigma, EntriesAvoidNodes) {
    // the sub-grid holds every written point but the load 0.004 and the slew 0.3
    const Grid sub{{0.01, 0.05, 0.1, 0.6, 1.0, 1.5}, {0.001, 0.002, 0.008, 0.016}};
    const SigmaEntries entries = sigma_entries(written, sub);
    EXPECT_EQ(entries.middle, std::make_pair(std::size_t{3}, std::size_t{2}));
    EXPECT_EQ(entries.slowest_slew, std::make_pair(std::size_t{6}, std::size_t{2}));
}

// the middle entry (3, 2) is a node, so the nearest off-node entry is taken;
// ties go to the smaller slew, then the smaller load
TEST(CheckSlow3sSigma, MiddleNodeMovesToNearestEntry) {
    const Grid sub{{0.01, 0.1, 0.3, 1.5}, {0.001, 0.004, 0.016}};
    const SigmaEntries entries = sigma_entries(written, sub);
    EXPECT_EQ(entries.middle, std::make_pair(std::size_t{3}, std::size_t{1}));
    EXPECT_EQ(entries.slowest_slew, std::make_pair(std::size_t{6}, std::size_t{1}));
}

TEST(CheckSlow3sSigma, EveryEntryANodeThrows) {
    expect_throw_with([&] { sigma_entries(written, written); }, "sub-grid node");
}

// The largest slew's row is all nodes, as in a sub-grid that holds every
// written load, so the next slew down that is no sub-grid slew is taken.
TEST(CheckSlow3sSigma, LargestSlewAllNodesTakesTheNextRow) {
    const Grid sub{{0.01, 0.6, 1.5}, {0.001, 0.002, 0.004, 0.008, 0.016}};
    const SigmaEntries entries = sigma_entries(written, sub);
    EXPECT_EQ(entries.slowest_slew, std::make_pair(std::size_t{5}, std::size_t{2}));
    EXPECT_EQ(entries.middle, std::make_pair(std::size_t{3}, std::size_t{2}));
}

TEST(CheckSlow3sSigma, GarbledGridThrows) {
    const Grid bad{{0.01, 0.01}, {0.001, 0.002}};
    EXPECT_ANY_THROW(sigma_entries(bad, written));
}

// ============================================================================
// direction of the recorded point
// ============================================================================

namespace {

// half differences 3, -4, 12 and 0 ps: 3 sigma 13 ps
SigmaFigure thirteen() {
    AxialRuns runs;
    runs.nominal_ns = 0.1;
    runs.plus_ns = {0.104, 0.096, 0.125, 0.101};
    runs.minus_ns = {0.098, 0.104, 0.101, 0.101};
    return sigma_from_axial(runs);
}

// a unit point at the given cosine from (3, -4, 12, 0) / 13, turned towards x4
std::array<double, 4> at_cosine(double cosine) {
    const double sine = std::sqrt(1 - cosine * cosine);
    return {cosine * 3 / 13, cosine * -4 / 13, cosine * 12 / 13, sine};
}

}  // namespace

TEST(CheckSlow3sSigma, PointAlongTheDirectGradient) {
    const DirectionFigure direction = slow_point_direction(thirteen(), {3.0 / 13, -4.0 / 13, 12.0 / 13, 0});
    EXPECT_TRUE(direction.judged);
    EXPECT_NEAR(direction.cosine, 1.0, 1e-12);
    EXPECT_NEAR(direction.share, 0.0, 1e-9);
}

TEST(CheckSlow3sSigma, CosineJustEitherSideOfTheLimit) {
    EXPECT_LT(slow_point_direction(thirteen(), at_cosine(0.9001)).share, 1.0);
    EXPECT_GT(slow_point_direction(thirteen(), at_cosine(0.8999)).share, 1.0);
}

// a point along the negated gradient is the fastest direction, not the slowest
TEST(CheckSlow3sSigma, ReversedPointIsTheWorst) {
    const DirectionFigure direction = slow_point_direction(thirteen(), {-3.0 / 13, 4.0 / 13, -12.0 / 13, 0});
    EXPECT_NEAR(direction.cosine, -1.0, 1e-12);
    EXPECT_NEAR(direction.share, 20.0, 1e-9);
}

// 3 sigma just under and just at the floor of 1 ps
TEST(CheckSlow3sSigma, DirectionFloor) {
    SigmaFigure small = thirteen();
    const double scale = 0.999e-3 / small.three_sigma_ns;
    for (double& value : small.half_differences_ns) value *= scale;
    small.three_sigma_ns *= scale;
    EXPECT_FALSE(slow_point_direction(small, at_cosine(0.5)).judged);
    EXPECT_EQ(slow_point_direction(small, at_cosine(0.5)).share, 0.0);
    SigmaFigure at_floor = small;
    for (double& value : at_floor.half_differences_ns) value *= 1e-3 / small.three_sigma_ns;
    at_floor.three_sigma_ns = 1e-3;
    EXPECT_TRUE(slow_point_direction(at_floor, at_cosine(0.5)).judged);
}

TEST(CheckSlow3sSigma, PointOffTheSphereOrNoNumberThrows) {
    expect_throw_with([] { slow_point_direction(thirteen(), {0.5, 0.5, 0.5, 0.4}); }, "no unit vector");
    expect_throw_with([] { slow_point_direction(thirteen(), {std::nan(""), 0, 0, 1}); }, "no number");
}
