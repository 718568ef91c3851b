// ============================================================================
// test_check_slow_not_faster.cpp : tests of slow3s against tt entries
// ============================================================================
#include <string>

#include <gtest/gtest.h>

#include "check/slow_not_faster.hpp"
#include "liberty/parser.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

// one cell, one timing group; every value different
std::string library(const std::string& cell_rise, const std::string& sense = "negative_unate",
                    const std::string& time_unit = "1ns") {
    return "library (\"l\") {\n time_unit : \"" + time_unit + "\";\n capacitive_load_unit (1, \"pf\");\n"
           " cell (\"c\") {\n  pin (\"Y\") {\n   direction : \"output\";\n   timing () {\n"
           "    related_pin : \"A\";\n    timing_sense : \"" + sense + "\";\n"
           "    cell_rise (\"t\") { index_1 (\"0.01, 0.5\"); index_2 (\"0.001, 0.004\"); values (" + cell_rise + "); }\n"
           "    rise_transition (\"t\") { index_1 (\"0.01, 0.5\"); index_2 (\"0.001, 0.004\"); values (\"0.11, 0.12\", \"0.13, 0.14\"); }\n"
           "    cell_fall (\"t\") { index_1 (\"0.01, 0.5\"); index_2 (\"0.001, 0.004\"); values (\"0.21, 0.22\", \"0.23, 0.24\"); }\n"
           "    fall_transition (\"t\") { index_1 (\"0.01, 0.5\"); index_2 (\"0.001, 0.004\"); values (\"0.31, 0.32\", \"0.33, 0.34\"); }\n"
           "   }\n  }\n }\n}\n";
}

const std::string tt_rise = "\"0.01, 0.02\", \"0.03, 0.04\"";

std::vector<FasterEntry> compare(const std::string& tt, const std::string& slow) {
    return slow_not_faster(parse_liberty(tt, "tt"), parse_liberty(slow, "slow")).faster;
}

}  // namespace

TEST(CheckSlowNotFaster, EqualTablesPass) { EXPECT_TRUE(compare(library(tt_rise), library(tt_rise)).empty()); }

TEST(CheckSlowNotFaster, SlowerTablesPass) {
    EXPECT_TRUE(compare(library(tt_rise), library("\"0.011, 0.021\", \"0.031, 0.041\"")).empty());
}

// just below tt at the last entry, so the last row and column are read
TEST(CheckSlowNotFaster, EntryJustBelowTtIsFound) {
    const auto faster = compare(library(tt_rise), library("\"0.01, 0.02\", \"0.03, 0.0399999\""));
    ASSERT_EQ(faster.size(), 1u);
    EXPECT_EQ(faster[0].table, "cell_rise");
    EXPECT_DOUBLE_EQ(faster[0].index_1, 0.5);
    EXPECT_DOUBLE_EQ(faster[0].index_2, 0.004);
    EXPECT_DOUBLE_EQ(faster[0].tt, 0.04);
    EXPECT_DOUBLE_EQ(faster[0].slow, 0.0399999);
    EXPECT_NE(format_faster(faster[0]).find("cell_rise at 0.5, 0.004: slow3s 0.0399999, tt 0.04, slow3s minus tt -1e-07"),
              std::string::npos);
}

// the libraries swapped: the tt entry is now the lower one, so nothing is faster
TEST(CheckSlowNotFaster, SwappedOrderFindsTheOtherSide) {
    const std::string low = library("\"0.01, 0.02\", \"0.03, 0.0399999\"");
    EXPECT_EQ(compare(library(tt_rise), low).size(), 1u);
    EXPECT_TRUE(compare(low, library(tt_rise)).empty());
}

TEST(CheckSlowNotFaster, MissingGroupOrSenseThrows) {
    expect_throw_with([&] { compare(library(tt_rise), library(tt_rise, "positive_unate")); }, "timing group");
}

TEST(CheckSlowNotFaster, DifferentUnitThrows) {
    expect_throw_with([&] { compare(library(tt_rise), library(tt_rise, "negative_unate", "1ps")); }, "time_unit");
}

TEST(CheckSlowNotFaster, GarbledRowThrows) {
    EXPECT_THROW(compare(library(tt_rise), library("\"0.01\", \"0.03, 0.04\"")), std::runtime_error);
    EXPECT_THROW(compare(library(tt_rise), library("\"0.01, x\", \"0.03, 0.04\"")), std::runtime_error);
}

TEST(CheckSlowNotFaster, EmptySlowLibraryThrows) {
    const std::string empty = "library (\"l\") {\n time_unit : \"1ns\";\n capacitive_load_unit (1, \"pf\");\n}\n";
    expect_throw_with([&] { compare(library(tt_rise), empty); }, "holds no cell");
}

// The least margin of each table is found whichever entry holds it, here
// the first and then the last.
TEST(CheckSlowNotFaster, LeastMarginInBothOrders) {
    const auto first = slow_not_faster(parse_liberty(library(tt_rise), "tt"),
                                       parse_liberty(library("\"0.0101, 0.03\", \"0.05, 0.06\""), "slow"));
    const auto last = slow_not_faster(parse_liberty(library(tt_rise), "tt"),
                                      parse_liberty(library("\"0.03, 0.04\", \"0.05, 0.0401\""), "slow"));
    ASSERT_EQ(first.least.size(), 4u);
    EXPECT_EQ(first.least[0].table, "cell_rise");
    EXPECT_DOUBLE_EQ(first.least[0].slow, 0.0101);
    EXPECT_DOUBLE_EQ(first.least[0].index_1, 0.01);
    EXPECT_DOUBLE_EQ(last.least[0].slow, 0.0401);
    EXPECT_DOUBLE_EQ(last.least[0].index_2, 0.004);
    EXPECT_TRUE(first.faster.empty() && last.faster.empty());
}
