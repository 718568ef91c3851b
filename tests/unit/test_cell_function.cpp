// ============================================================================
// test_cell_function.cpp : minimal sum-of-products function strings
// ============================================================================
#include <gtest/gtest.h>

#include "test_support.hpp"

#include <cctype>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

#include "cell/recognise.hpp"

using namespace approxeffort;

namespace {

using Values = std::map<std::string, bool>;

TruthTable single_output(const std::vector<std::string>& inputs, const std::function<bool(Values&)>& logic)
{
    TruthTable table;
    table.inputs = inputs;
    table.outputs = {"Y"};
    const std::size_t count = std::size_t{1} << inputs.size();
    for (std::size_t row = 0; row < count; ++row) {
        Values values;
        for (std::size_t input = 0; input < inputs.size(); ++input)
            values[inputs[input]] = (row >> (inputs.size() - 1 - input)) & 1u;
        table.rows.push_back({logic(values)});
    }
    return table;
}

// Evaluates the Liberty subset written by function_string: ! & | ( ).
class Evaluator {
public:
    Evaluator(const std::string& text, const Values& values) : text_(text), values_(values) {}

    bool run()
    {
        const bool value = sum();
        if (position_ != text_.size())
            throw std::runtime_error("trailing text in '" + text_ + "'");
        return value;
    }

private:
    void skip()
    {
        while (position_ < text_.size() && text_[position_] == ' ')
            ++position_;
    }
    bool sum()
    {
        bool value = product();
        skip();
        while (position_ < text_.size() && text_[position_] == '|') {
            ++position_;
            value = product() || value;
            skip();
        }
        return value;
    }
    bool product()
    {
        bool value = factor();
        while (position_ < text_.size() && text_[position_] == '&') {
            ++position_;
            value = factor() && value;
        }
        return value;
    }
    bool factor()
    {
        skip();
        if (text_[position_] == '!') {
            ++position_;
            return !factor();
        }
        if (text_[position_] == '(') {
            ++position_;
            const bool value = sum();
            if (text_[position_++] != ')')
                throw std::runtime_error("unbalanced '" + text_ + "'");
            return value;
        }
        std::string name;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            name += text_[position_++];
        return values_.at(name);
    }

    std::string text_;
    Values values_;
    std::size_t position_ = 0;
};

int literal_count(const std::string& text)
{
    int count = 0;
    for (std::size_t index = 0; index < text.size(); ++index) {
        const bool starts = std::isalpha(static_cast<unsigned char>(text[index])) &&
                            (index == 0 || !(std::isalnum(static_cast<unsigned char>(text[index - 1])) ||
                                             text[index - 1] == '_'));
        count += starts;
    }
    return count;
}

}  // namespace

// ============================================================================
// chosen form
// ============================================================================

TEST(CellFunction, SingleInput)
{
    EXPECT_EQ(function_string(single_output({"A"}, [](Values& v) { return !v["A"]; }), 0), "!A");
    EXPECT_EQ(function_string(single_output({"A"}, [](Values& v) { return v["A"]; }), 0), "A");
}

TEST(CellFunction, ComplementWhenShorter)
{
    const auto a21oi = single_output({"A1", "A2", "B1"}, [](Values& v) { return !((v["A1"] && v["A2"]) || v["B1"]); });
    EXPECT_EQ(function_string(a21oi, 0), "!((A1&A2) | B1)");
}

TEST(CellFunction, DirectWhenShorter)
{
    const auto a21o = single_output({"A1", "A2", "B1"}, [](Values& v) { return (v["A1"] && v["A2"]) || v["B1"]; });
    EXPECT_EQ(function_string(a21o, 0), "(A1&A2) | B1");
}

TEST(CellFunction, TieKeepsDirectForm)
{
    const auto nand2 = single_output({"A", "B"}, [](Values& v) { return !(v["A"] && v["B"]); });
    const auto and2 = single_output({"A", "B"}, [](Values& v) { return v["A"] && v["B"]; });
    EXPECT_EQ(function_string(nand2, 0), "!A | !B");
    EXPECT_EQ(function_string(and2, 0), "A&B");

    const auto xor2 = single_output({"A", "B"}, [](Values& v) { return v["A"] != v["B"]; });
    const auto xnor2 = single_output({"A", "B"}, [](Values& v) { return v["A"] == v["B"]; });
    EXPECT_EQ(function_string(xor2, 0), "(A&!B) | (!A&B)");
    EXPECT_EQ(function_string(xnor2, 0), "(A&B) | (!A&!B)");
}

TEST(CellFunction, MuxDropsConsensusTerm)
{
    const auto mux2i = single_output({"A0", "A1", "S"},
                                     [](Values& v) { return !((v["A0"] && !v["S"]) || (v["A1"] && v["S"])); });
    EXPECT_EQ(function_string(mux2i, 0), "(!A0&!S) | (!A1&S)");
}

TEST(CellFunction, CyclicCoverIsMinimal)
{
    // minterms 0 1 2 5 6 7 have six two-literal primes and no essential one
    const auto cyclic = single_output({"A", "B", "C"}, [](Values& v) {
        const int row = v["A"] * 4 + v["B"] * 2 + v["C"];
        return row == 0 || row == 1 || row == 2 || row == 5 || row == 6 || row == 7;
    });
    const std::string text = function_string(cyclic, 0);
    EXPECT_EQ(literal_count(text), 6) << text;
    EXPECT_EQ(text, "(A&C) | (!A&!B) | (B&!C)");
}

TEST(CellFunction, SixInputsAccepted)
{
    const auto a222oi = single_output({"A1", "A2", "B1", "B2", "C1", "C2"}, [](Values& v) {
        return !((v["A1"] && v["A2"]) || (v["B1"] && v["B2"]) || (v["C1"] && v["C2"]));
    });
    EXPECT_EQ(function_string(a222oi, 0), "!((A1&A2) | (B1&B2) | (C1&C2))");
}

TEST(CellFunction, EveryThreeInputFunctionEvaluatesBack)
{
    const std::vector<std::string> inputs = {"A", "B", "C"};
    for (int code = 1; code < 255; ++code) {
        const auto table = single_output(inputs, [code](Values& v) {
            return ((code >> (v["A"] * 4 + v["B"] * 2 + v["C"])) & 1) != 0;
        });
        const std::string text = function_string(table, 0);
        for (std::size_t row = 0; row < 8; ++row) {
            const Values values = {{"A", (row >> 2) & 1u}, {"B", (row >> 1) & 1u}, {"C", row & 1u}};
            ASSERT_EQ(Evaluator(text, values).run(), table.rows[row][0]) << "code " << code << ": " << text;
        }
    }
}

// ============================================================================
// refusals
// ============================================================================

TEST(CellFunction, ConstantOutputsThrow)
{
    expect_throw_with([] { function_string(single_output({"A", "B"}, [](Values&) { return false; }), 0); },
                      "output Y is constant 0");
    expect_throw_with([] { function_string(single_output({"A", "B"}, [](Values&) { return true; }), 0); },
                      "output Y is constant 1");
}

TEST(CellFunction, SevenInputsThrow)
{
    const auto wide = single_output({"A", "B", "C", "D", "E", "F", "G"}, [](Values& v) { return v["A"]; });
    expect_throw_with([&] { function_string(wide, 0); }, "7 inputs, more than the 6 supported");
}

TEST(CellFunction, OutputIndexOutsideThrows)
{
    const auto inv = single_output({"A"}, [](Values& v) { return !v["A"]; });
    expect_throw_with([&] { function_string(inv, 1); }, "output index 1 is outside the 1 outputs");
    expect_throw_with([&] { function_string(inv, -1); }, "output index -1 is outside");
}

TEST(CellFunction, MalformedTablesThrow)
{
    auto short_table = single_output({"A", "B"}, [](Values& v) { return v["A"]; });
    short_table.rows.pop_back();
    expect_throw_with([&] { function_string(short_table, 0); }, "has 3 rows for 2 inputs, expected 4");

    auto narrow = single_output({"A", "B"}, [](Values& v) { return v["A"]; });
    narrow.rows[2].clear();
    expect_throw_with([&] { function_string(narrow, 0); }, "row 2 has 0 values for 1 outputs");

    TruthTable empty;
    empty.outputs = {"Y"};
    expect_throw_with([&] { function_string(empty, 0); }, "truth table has no inputs");
}
