// ============================================================================
// test_spice_plan.cpp : sweep spans still needed and index sub-grids
// ============================================================================
#include <gtest/gtest.h>

#include <stdexcept>
#include <vector>

#include "spice/sweep_plan.hpp"

using namespace approxeffort;

namespace {

using Axis = std::vector<double>;

// times each grid point is covered by the spans
int covered_times(const std::vector<DeckSpan>& spans, double slew, double load) {
    int times = 0;
    for (const DeckSpan& span : spans) {
        bool has_slew = false, has_load = false;
        for (double x : span.slews_ns) has_slew = has_slew || same_value(x, slew);
        for (double x : span.loads_pf) has_load = has_load || same_value(x, load);
        if (has_slew && has_load) ++times;
    }
    return times;
}

void expect_exact_fill(const std::vector<DeckSpan>& spans, const Axis& slews, const Axis& loads) {
    for (double slew : slews)
        for (double load : loads) EXPECT_EQ(covered_times(spans, slew, load), 1) << slew << " ns, " << load << " pF";
}

const Axis first_slews{0.01, 0.1, 1.5};
const Axis first_loads{0.0005, 0.01, 0.2};

}  // namespace

// ============================================================================
// missing spans
// ============================================================================

TEST(SpicePlan, EmptyCoverageGivesWholeGrid) {
    const auto spans = missing_spans(first_slews, first_loads, {});
    ASSERT_EQ(spans.size(), 1u);
    EXPECT_EQ(spans[0].slews_ns, first_slews);
    EXPECT_EQ(spans[0].loads_pf, first_loads);
}

TEST(SpicePlan, CoveredProductGivesNothing) {
    EXPECT_TRUE(missing_spans(first_slews, first_loads, {{first_slews, first_loads}}).empty());
}

TEST(SpicePlan, AddedSlewAndLoadFillTheProduct) {
    const Axis slews{0.01, 0.05, 0.1, 1.5};
    const Axis loads{0.0005, 0.01, 0.05, 0.2};
    std::vector<DeckSpan> covered{{first_slews, first_loads}};
    const auto spans = missing_spans(slews, loads, covered);
    ASSERT_EQ(spans.size(), 2u);

    // the new slew over every load, the old slews over the new load
    EXPECT_EQ(spans[0].slews_ns, Axis{0.05});
    EXPECT_EQ(spans[0].loads_pf, loads);
    EXPECT_EQ(spans[1].slews_ns, first_slews);
    EXPECT_EQ(spans[1].loads_pf, Axis{0.05});

    covered.insert(covered.end(), spans.begin(), spans.end());
    expect_exact_fill(covered, slews, loads);
    EXPECT_TRUE(missing_spans(slews, loads, covered).empty());
}

TEST(SpicePlan, AddedLoadOnlyRunsOldSlews) {
    const Axis loads{0.0005, 0.01, 0.2, 0.4};
    std::vector<DeckSpan> covered{{first_slews, first_loads}};
    const auto spans = missing_spans(first_slews, loads, covered);
    ASSERT_EQ(spans.size(), 1u);
    EXPECT_EQ(spans[0].slews_ns, first_slews);
    EXPECT_EQ(spans[0].loads_pf, Axis{0.4});
    covered.insert(covered.end(), spans.begin(), spans.end());
    expect_exact_fill(covered, first_slews, loads);
}

TEST(SpicePlan, CoverageWithinToleranceCounts) {
    const Axis nearly{0.01 * (1 + 0.5e-9), 0.1, 1.5};
    EXPECT_TRUE(missing_spans(first_slews, first_loads, {{nearly, first_loads}}).empty());
    const Axis apart{0.01 * (1 + 2e-9), 0.1, 1.5};
    const auto spans = missing_spans(first_slews, first_loads, {{apart, first_loads}});
    ASSERT_EQ(spans.size(), 1u);
    EXPECT_EQ(spans[0].slews_ns, Axis{0.01});
}

TEST(SpicePlan, EmptyGridThrows) {
    EXPECT_THROW(missing_spans({}, first_loads, {}), std::runtime_error);
    EXPECT_THROW(missing_spans(first_slews, {}, {}), std::runtime_error);
}

// ============================================================================
// sub-grids
// ============================================================================

TEST(SpicePlan, SubGridOfSevenPoints) {
    EXPECT_EQ(sub_grid({1, 2, 3, 4, 5, 6, 7}), (Axis{1, 3, 5, 7}));
}

TEST(SpicePlan, SubGridOfEightPointsKeepsLast) {
    EXPECT_EQ(sub_grid({1, 2, 3, 4, 5, 6, 7, 8}), (Axis{1, 3, 5, 7, 8}));
}

TEST(SpicePlan, SubGridOfTwoPoints) {
    EXPECT_EQ(sub_grid({0.01, 1.5}), (Axis{0.01, 1.5}));
}

TEST(SpicePlan, SubGridOfOnePointThrows) {
    EXPECT_THROW(sub_grid({0.01}), std::runtime_error);
    EXPECT_THROW(sub_grid({}), std::runtime_error);
}

// ============================================================================
// same value
// ============================================================================

TEST(SpicePlan, SameValueJustInside) {
    EXPECT_TRUE(same_value(1.0, 1.0 + 0.9e-9));
    EXPECT_TRUE(same_value(1.0 + 0.9e-9, 1.0));
    EXPECT_TRUE(same_value(5e-4, 5e-4 * (1 - 0.9e-9)));
}

TEST(SpicePlan, SameValueJustOutside) {
    EXPECT_FALSE(same_value(1.0, 1.0 + 1.1e-9));
    EXPECT_FALSE(same_value(1.0 + 1.1e-9, 1.0));
    EXPECT_FALSE(same_value(5e-4, 5e-4 * (1 - 1.1e-9)));
}

TEST(SpicePlan, SameValueOfZero) {
    EXPECT_TRUE(same_value(0.0, 0.0));
    EXPECT_FALSE(same_value(0.0, 1e-300));
}
