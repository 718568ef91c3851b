// ============================================================================
// test_check_playback.cpp : tests of the slow3s playback places
// ============================================================================
#include <algorithm>
#include <cmath>

#include <gtest/gtest.h>

#include "check/playback.hpp"

using namespace approxeffort;

namespace {

const Grid written{{0.01, 0.05, 0.1, 0.3, 0.6, 1.0, 1.5}, {0.001, 0.002, 0.004, 0.008, 0.016}};

bool on(const std::vector<double>& axis, double value) {
    return std::any_of(axis.begin(), axis.end(), [&](double point) { return std::fabs(point - value) < 1e-12; });
}

}  // namespace

TEST(CheckPlayback, FiveEntriesAndFourPlacesOffTheIndex) {
    const auto places = playback_positions(written);
    ASSERT_EQ(places.size(), 9u);
    for (std::size_t k = 0; k < 5; ++k) {
        EXPECT_EQ(places[k].kind, "grid");
        EXPECT_TRUE(on(written.slews_ns, places[k].slew_ns) && on(written.loads_pf, places[k].load_pf));
    }
    EXPECT_DOUBLE_EQ(places[3].slew_ns, 1.5);
    EXPECT_DOUBLE_EQ(places[3].load_pf, 0.016);
    EXPECT_DOUBLE_EQ(places[4].slew_ns, 0.3);
    EXPECT_DOUBLE_EQ(places[4].load_pf, 0.004);

    EXPECT_EQ(places[5].kind, "off_slew");
    EXPECT_FALSE(on(written.slews_ns, places[5].slew_ns));
    EXPECT_TRUE(on(written.loads_pf, places[5].load_pf));
    EXPECT_EQ(places[6].kind, "off_load");
    EXPECT_TRUE(on(written.slews_ns, places[6].slew_ns));
    EXPECT_FALSE(on(written.loads_pf, places[6].load_pf));
    EXPECT_EQ(places[7].kind, "off_both");
    EXPECT_FALSE(on(written.slews_ns, places[7].slew_ns) || on(written.loads_pf, places[7].load_pf));

    // the last interval of both axes
    EXPECT_EQ(places[8].kind, "last");
    EXPECT_NEAR(places[8].slew_ns, 1.0 + 0.63 * 0.5, 1e-12);
    EXPECT_NEAR(places[8].load_pf, 0.008 + 0.63 * 0.008, 1e-12);
}

TEST(CheckPlayback, SmallOrGarbledIndexThrows) {
    EXPECT_ANY_THROW(playback_positions(Grid{{0.01, 0.1}, {0.001, 0.002, 0.004}}));
    EXPECT_ANY_THROW(playback_positions(Grid{{0.01, 0.1, 0.1}, {0.001, 0.002, 0.004}}));
}
