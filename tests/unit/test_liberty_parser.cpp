// ============================================================================
// test_liberty_parser.cpp : Liberty lexer, parser and printer tests
// ============================================================================
#include "liberty/parser.hpp"

#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

using namespace approxeffort;

namespace {

// Message of the exception thrown by the call, or empty when none is thrown.
template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

const char* const sample =
    "/* leading comment */\n"
    "library (demo) {\n"
    "    time_unit : \"1ns\" ;\n"
    "    revision : 2.5;\n"
    "    capacitive_load_unit (1, pf);\n"
    "    note : \"a: b; c\";\n"
    "    values (\"1, 2\", \\\n"
    "        \"3, 4\");\n"
    "    cell (\"inv\") {\n"
    "        area : 3.75; /* inline */\n"
    "        timing () {\n"
    "            related_pin : A;\n"
    "        }\n"
    "    }\n"
    "    trailing : -1e-3;\n"
    "}\n";

}  // namespace

// ----------------------------------------------------------------------------
// Parsing
// ----------------------------------------------------------------------------

TEST(LibertyParser, ReadsGroupsAttributesAndContinuations) {
    const LibertyGroup library = parse_liberty(sample, "sample");
    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.args.size(), 1u);
    EXPECT_EQ(library.args[0], "demo");

    EXPECT_EQ(simple_value(library, "time_unit"), "1ns");
    EXPECT_EQ(simple_value(library, "revision"), "2.5");
    EXPECT_EQ(simple_value(library, "note"), "a: b; c");
    EXPECT_EQ(simple_value(library, "trailing"), "-1e-3");

    const auto& unit = complex_args(library, "capacitive_load_unit");
    ASSERT_EQ(unit.size(), 2u);
    EXPECT_EQ(unit[0], "1");
    EXPECT_EQ(unit[1], "pf");
    const auto& rows = complex_args(library, "values");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[1], "3, 4");

    const auto cells = find_groups(library, "cell");
    ASSERT_EQ(cells.size(), 1u);
    EXPECT_EQ(cells[0]->args[0], "inv");
    const auto timings = find_groups(*cells[0], "timing");
    ASSERT_EQ(timings.size(), 1u);
    EXPECT_TRUE(timings[0]->args.empty());
    EXPECT_EQ(simple_value(*timings[0], "related_pin"), "A");
}

TEST(LibertyParser, UnclosedGroupThrowsWithLine) {
    const std::string text = "library (x) {\n  a : 1;\n  cell (y) {\n    b : 2;\n}\n";
    const std::string message = error_of([&] { parse_liberty(text, "open.lib"); });
    EXPECT_NE(message.find("open.lib:"), std::string::npos) << message;
    EXPECT_NE(message.find("opened at line 1"), std::string::npos) << message;
}

TEST(LibertyParser, ExtraClosingBraceThrowsWithLine) {
    const std::string text = "library (x) {\n  a : 1;\n}\n}\n";
    const std::string message = error_of([&] { parse_liberty(text, "extra.lib"); });
    EXPECT_NE(message.find("extra.lib:4:"), std::string::npos) << message;
}

TEST(LibertyParser, MissingSemicolonThrowsWithLine) {
    const std::string text = "library (x) {\n  a : 1\n  b : 2;\n}\n";
    const std::string message = error_of([&] { parse_liberty(text, "semi.lib"); });
    EXPECT_NE(message.find("semi.lib:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("';'"), std::string::npos) << message;
}

TEST(LibertyParser, UnclosedStringAndCommentThrowWithLine) {
    const std::string open_string = "library (x) {\n  a : \"1;\n}\n";
    EXPECT_NE(error_of([&] { parse_liberty(open_string, "s.lib"); }).find("s.lib:2: string is not closed"),
              std::string::npos);
    const std::string open_comment = "library (x) {\n\n  /* a : 1;\n}\n";
    EXPECT_NE(error_of([&] { parse_liberty(open_comment, "c.lib"); }).find("c.lib:3: comment is not closed"),
              std::string::npos);
}

TEST(LibertyParser, StrayBackslashAndBadArgumentsThrow) {
    EXPECT_THROW(parse_liberty("library (x) {\n  a : 1; \\ b\n}\n", "t"), std::runtime_error);
    EXPECT_THROW(parse_liberty("library (x) {\n  v (1 2);\n}\n", "t"), std::runtime_error);
    EXPECT_THROW(parse_liberty("library (x) {\n  v (1,);\n}\n", "t"), std::runtime_error);
    EXPECT_THROW(parse_liberty("library (x) {\n  v = 1;\n}\n", "t"), std::runtime_error);
}

TEST(LibertyParser, TopLevelMustBeOneGroup) {
    EXPECT_THROW(parse_liberty("", "t"), std::runtime_error);
    EXPECT_THROW(parse_liberty("a : 1;", "t"), std::runtime_error);
    EXPECT_THROW(parse_liberty("library (x) { }\nlibrary (y) { }\n", "t"), std::runtime_error);
}

TEST(LibertyParser, MissingFileThrowsNamingIt) {
    const std::string message = error_of([] { parse_liberty_file("nokit_missing.lib"); });
    EXPECT_NE(message.find("nokit_missing.lib"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// Partial reads
// ----------------------------------------------------------------------------

TEST(LibertyParser, HeadStopsAtFirstCell) {
    const LibertyGroup head = parse_library_head(sample, "sample");
    EXPECT_TRUE(find_groups(head, "cell").empty());
    EXPECT_EQ(simple_value(head, "time_unit"), "1ns");
    EXPECT_FALSE(has_simple(head, "trailing"));
}

TEST(LibertyParser, HeadRejectsOtherTopGroup) {
    EXPECT_THROW(parse_library_head("cell (x) { }", "t"), std::runtime_error);
    EXPECT_THROW(parse_library_head("library (x) {\n a : 1;\n", "t"), std::runtime_error);
}

TEST(LibertyParser, CellFoundByExactName) {
    const std::string text =
        "library (x) {\n"
        "  cell (\"inv_12\") { area : 12; }\n"
        "  cell(inv_1) { area : 1; }\n"
        "  my_cell (\"inv\") { area : 9; }\n"
        "  cell (\"inv\") { area : 2; }\n"
        "}\n";
    EXPECT_EQ(simple_value(parse_cell(text, "inv_1", "t"), "area"), "1");
    EXPECT_EQ(simple_value(parse_cell(text, "inv_12", "t"), "area"), "12");
    EXPECT_EQ(simple_value(parse_cell(text, "inv", "t"), "area"), "2");
}

TEST(LibertyParser, CellMissingOrRepeatedThrows) {
    const std::string text = "library (x) {\n  cell (a) { }\n  cell (\"a\") { }\n}\n";
    EXPECT_NE(error_of([&] { parse_cell(text, "b", "t"); }).find("'b' not found"), std::string::npos);
    EXPECT_NE(error_of([&] { parse_cell(text, "a", "t"); }).find("more than once"), std::string::npos);
}

TEST(LibertyParser, CellErrorsGiveFileLine) {
    const std::string text = "library (x) {\n\n  cell (a) {\n    area 1;\n  }\n}\n";
    EXPECT_NE(error_of([&] { parse_cell(text, "a", "f.lib"); }).find("f.lib:4:"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Printing and lookup
// ----------------------------------------------------------------------------

TEST(LibertyParser, PrintedTextParsesToSameTree) {
    const LibertyGroup library = parse_liberty(sample, "sample");
    const std::string printed = format_liberty(library);
    EXPECT_EQ(parse_liberty(printed, "printed"), library);
}

TEST(LibertyParser, PrintQuotesWordsAndListsOnly) {
    LibertyGroup group;
    group.type = "table";
    group.args = {"t1"};
    group.simple = {{"value", "2.5e-3"}, {"word", "top"}};
    group.complex = {{"index_1", {"0.5"}}, {"pair", {"1", "pf"}}};
    const std::string printed = format_liberty(group);
    EXPECT_NE(printed.find("value : 2.5e-3;"), std::string::npos) << printed;
    EXPECT_NE(printed.find("word : \"top\";"), std::string::npos) << printed;
    EXPECT_NE(printed.find("index_1 (\"0.5\");"), std::string::npos) << printed;
    EXPECT_NE(printed.find("pair (1, \"pf\");"), std::string::npos) << printed;
}

TEST(LibertyParser, PrintRejectsQuoteInValue) {
    LibertyGroup group;
    group.type = "g";
    group.simple = {{"name", "a\"b"}};
    EXPECT_THROW(format_liberty(group), std::runtime_error);
}

TEST(LibertyParser, SimpleValueMissingOrRepeatedThrows) {
    LibertyGroup group;
    group.type = "g";
    group.simple = {{"a", "1"}, {"a", "2"}};
    EXPECT_NE(error_of([&] { simple_value(group, "b"); }).find("'b' is missing"), std::string::npos);
    EXPECT_NE(error_of([&] { simple_value(group, "a"); }).find("more than once"), std::string::npos);
    EXPECT_THROW(complex_args(group, "a"), std::runtime_error);
}

TEST(LibertyParser, NumbersAreStrict) {
    EXPECT_DOUBLE_EQ(parse_liberty_number(" 2.5 ", "n"), 2.5);
    EXPECT_DOUBLE_EQ(parse_liberty_number("-1e-3", "n"), -1e-3);
    EXPECT_THROW(parse_liberty_number("", "n"), std::runtime_error);
    EXPECT_THROW(parse_liberty_number("1e", "n"), std::runtime_error);
    EXPECT_THROW(parse_liberty_number("inf", "n"), std::runtime_error);
    EXPECT_THROW(parse_liberty_number("nan", "n"), std::runtime_error);
    EXPECT_THROW(parse_liberty_number("1.5ns", "n"), std::runtime_error);
    EXPECT_THROW(parse_liberty_number("1e999", "n"), std::runtime_error);
}

TEST(LibertyParser, NumberListsAreStrict) {
    const std::vector<double> values = parse_liberty_list("1, 2.5,3", "list");
    ASSERT_EQ(values.size(), 3u);
    EXPECT_DOUBLE_EQ(values[1], 2.5);
    EXPECT_DOUBLE_EQ(values[2], 3.0);
    EXPECT_THROW(parse_liberty_list("1,,2", "list"), std::runtime_error);
    EXPECT_THROW(parse_liberty_list("1, 2,", "list"), std::runtime_error);
    EXPECT_THROW(parse_liberty_list("", "list"), std::runtime_error);
}
