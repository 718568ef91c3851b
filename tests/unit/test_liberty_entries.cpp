// ============================================================================
// test_liberty_entries.cpp : tests of the table reader of one timing group
// ============================================================================
#include <string>

#include <gtest/gtest.h>

#include "liberty/entries.hpp"
#include "liberty/parser.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

std::string library(const std::string& unit, const std::string& second_sense, const std::string& rows) {
    return "library (\"l\") {\n time_unit : \"" + unit + "\";\n capacitive_load_unit (1, \"pf\");\n"
           " cell (\"c\") {\n  pin (\"Y\") {\n   direction : \"output\";\n"
           "   timing () {\n    related_pin : \"S\";\n    timing_sense : \"negative_unate\";\n"
           "    cell_fall (\"t\") { index_1 (\"0.01, 0.5\"); index_2 (\"0.001, 0.004, 0.01\"); values (" + rows + "); }\n   }\n"
           "   timing () {\n    related_pin : \"S\";\n    timing_sense : \"" + second_sense + "\";\n"
           "    cell_fall (\"t\") { index_1 (\"0.01, 0.5\"); index_2 (\"0.001, 0.004, 0.01\"); values (\"9, 9, 9\", \"9, 9, 9\"); }\n   }\n"
           "  }\n }\n}\n";
}

const std::string rows = "\"0.011, 0.012, 0.013\", \"0.021, 0.022, 0.023\"";

}  // namespace

TEST(LibertyEntries, PicksTheGroupOfItsSense) {
    const LibertyGroup parsed = parse_liberty(library("1ns", "positive_unate", rows), "test");
    const Table2 table = liberty_table(parsed, "c", "Y", "S", "negative_unate", "cell_fall");
    EXPECT_DOUBLE_EQ(table_entry(table, 0.5, 0.01), 0.023);
    EXPECT_DOUBLE_EQ(table_entry(table, 0.01, 0.004), 0.012);
    EXPECT_DOUBLE_EQ(table_entry(liberty_table(parsed, "c", "Y", "S", "positive_unate", "cell_fall"), 0.01, 0.001), 9);
}

TEST(LibertyEntries, PositionOffTheIndexThrows) {
    const Table2 table =
        liberty_table(parse_liberty(library("1ns", "positive_unate", rows), "test"), "c", "Y", "S", "negative_unate", "cell_fall");
    expect_throw_with([&] { table_entry(table, 0.25, 0.004); }, "is no index point");
    expect_throw_with([&] { table_entry(table, 0.5, 0.0041); }, "is no index point");
}

TEST(LibertyEntries, TwoGroupsOfOneSenseThrow) {
    const LibertyGroup parsed = parse_liberty(library("1ns", "negative_unate", rows), "test");
    expect_throw_with([&] { liberty_table(parsed, "c", "Y", "S", "negative_unate", "cell_fall"); }, "2 found");
}

TEST(LibertyEntries, OtherUnitThrows) {
    const LibertyGroup parsed = parse_liberty(library("1ps", "positive_unate", rows), "test");
    expect_throw_with([&] { liberty_table(parsed, "c", "Y", "S", "negative_unate", "cell_fall"); }, "time_unit");
}

TEST(LibertyEntries, MissingTableOrGarbledRowThrows) {
    const LibertyGroup parsed = parse_liberty(library("1ns", "positive_unate", rows), "test");
    expect_throw_with([&] { liberty_table(parsed, "c", "Y", "S", "negative_unate", "cell_rise"); }, "0 found");
    const LibertyGroup short_row = parse_liberty(library("1ns", "positive_unate", "\"0.011, 0.012\", \"0.021, 0.022, 0.023\""), "test");
    EXPECT_ANY_THROW(liberty_table(short_row, "c", "Y", "S", "negative_unate", "cell_fall"));
}
