// ============================================================================
// test_common_table.cpp : tests of two-axis tables and their interpolation
// ============================================================================
#include <cmath>
#include <limits>
#include <stdexcept>

#include <gtest/gtest.h>

#include "common/table.hpp"

using namespace approxeffort;

namespace {

// every corner differs
Table2 sample() {
    return Table2{{{0.01, 0.1, 0.5}, {0.001, 0.01, 0.05}},
                  {{0.02, 0.05, 0.15}, {0.04, 0.08, 0.20}, {0.10, 0.16, 0.31}}};
}

}  // namespace

TEST(FitTable, GridPointsReturnTheirValues) {
    const Table2 table = sample();
    for (std::size_t s = 0; s < 3; ++s)
        for (std::size_t l = 0; l < 3; ++l)
            EXPECT_DOUBLE_EQ(table.at(table.grid.slews_ns[s], table.grid.loads_pf[l]), table.values[s][l]);
}

TEST(FitTable, FirstCellOffGridInBothAxes) {
    // ts = 0.0225 / 0.09 = 1/4, tl = 0.006 / 0.009 = 2/3
    // 3/4 * 1/3 * 0.02 + 3/4 * 2/3 * 0.05 + 1/4 * 1/3 * 0.04 + 1/4 * 2/3 * 0.08 = 0.14 / 3
    EXPECT_NEAR(sample().at(0.0325, 0.007), 0.14 / 3, 1e-12);
}

TEST(FitTable, LastIntervalOffGridInBothAxes) {
    // ts = 0.2 / 0.4 = 1/2, tl = 0.02 / 0.04 = 1/2, mean of 0.08, 0.20, 0.16, 0.31
    EXPECT_NEAR(sample().at(0.3, 0.03), 0.1875, 1e-12);
}

TEST(FitTable, LastIntervalUnequalFractions) {
    // ts = 0.1 / 0.4 = 1/4, tl = 0.03 / 0.04 = 3/4
    // 3/4 * 1/4 * 0.08 + 3/4 * 3/4 * 0.20 + 1/4 * 1/4 * 0.16 + 1/4 * 3/4 * 0.31 = 0.195625
    EXPECT_NEAR(sample().at(0.2, 0.04), 0.195625, 1e-12);
}

TEST(FitTable, ExtrapolatesAboveBothAxes) {
    // ts = tl = 2 on the last interval: 0.08 - 2 * 0.20 - 2 * 0.16 + 4 * 0.31 = 0.6
    EXPECT_NEAR(sample().at(0.9, 0.09), 0.6, 1e-12);
}

TEST(FitTable, ExtrapolatesBelowBothAxes) {
    // ts = tl = -1/9 on the first interval: (100 * 0.02 - 10 * 0.05 - 10 * 0.04 + 0.08) / 81
    EXPECT_NEAR(sample().at(0.0, 0.0), 1.18 / 81, 1e-12);
}

TEST(FitTable, ExtrapolatesInLoadOnly) {
    // ts = 1/2, tl = 2.25: 0.5 * (-1.25 * 0.08 + 2.25 * 0.20 - 1.25 * 0.16 + 2.25 * 0.31)
    EXPECT_NEAR(sample().at(0.3, 0.1), 0.42375, 1e-12);
}

TEST(FitTable, ExtrapolatesInSlewOnly) {
    // ts = -1/9, tl = 1/2: 10/9 * (0.02 + 0.05) / 2 - 1/9 * (0.04 + 0.08) / 2
    EXPECT_NEAR(sample().at(0.0, 0.0055), (10 * 0.035 - 0.06) / 9, 1e-12);
}

TEST(FitTable, OneSlewThrows) {
    Table2 table{{{0.1}, {0.001, 0.01}}, {{1.0, 2.0}}};
    EXPECT_THROW(table.at(0.1, 0.005), std::invalid_argument);
}

TEST(FitTable, OneLoadThrows) {
    Table2 table{{{0.1, 0.2}, {0.001}}, {{1.0}, {2.0}}};
    EXPECT_THROW(table.validate(), std::invalid_argument);
}

TEST(FitTable, RepeatedAxisPointThrows) {
    Table2 table = sample();
    table.grid.loads_pf[2] = table.grid.loads_pf[1];
    EXPECT_THROW(table.validate(), std::invalid_argument);
}

TEST(FitTable, DecreasingAxisThrows) {
    Table2 table = sample();
    std::swap(table.grid.slews_ns[0], table.grid.slews_ns[1]);
    EXPECT_THROW(table.validate(), std::invalid_argument);
}

TEST(FitTable, MissingRowThrows) {
    Table2 table = sample();
    table.values.pop_back();
    EXPECT_THROW(table.at(0.1, 0.01), std::invalid_argument);
}

TEST(FitTable, ShortRowThrows) {
    Table2 table = sample();
    table.values[1].pop_back();
    EXPECT_THROW(table.validate(), std::invalid_argument);
}

TEST(FitTable, NonFiniteValueThrows) {
    Table2 table = sample();
    table.values[2][0] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(table.at(0.1, 0.01), std::invalid_argument);
}

TEST(FitTable, NonFiniteAxisThrows) {
    Table2 table = sample();
    table.grid.slews_ns[2] = std::numeric_limits<double>::infinity();
    EXPECT_THROW(table.validate(), std::invalid_argument);
}

TEST(FitTable, NonFiniteLookupThrows) {
    EXPECT_THROW(sample().at(std::nan(""), 0.01), std::invalid_argument);
}
