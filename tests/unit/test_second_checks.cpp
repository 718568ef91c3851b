// ============================================================================
// test_second_checks.cpp : limits and readers of the second checks
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "../second/second_lib.hpp"

using namespace second_checks;

namespace {

constexpr double nfet_target_na = 100.0 * 0.65 / 0.15;
constexpr double pfet_target_na = 100.0 * 1.0 / 0.15;

std::vector<Row> thresholds(double drain_n_na, double drain_p_na) {
    return threshold_rows({{"device.drain_n", drain_n_na * 1e-9}, {"device.drain_p", drain_p_na * 1e-9}});
}

json parsed(const char* text) { return json::parse(text); }

std::string temporary(const std::string& name, const std::string& text) {
    const std::string path = testing::TempDir() + name;
    write_file(path, text);
    return path;
}

// delay and end voltage of one edge run
void edge(Values& values, const std::string& label, double delay_s, double end_v) {
    values[label + ".delay"] = delay_s;
    values[label + ".end"] = end_v;
}

const FactorCase& fall_case() { return factor_cases.at(0); }

// falling output, the plus run 20 ps slower than the minus run
Values factor_values(double plus_shift_v, double minus_shift_v, double end_v) {
    Values values;
    edge(values, "factor_5a_plus", 60e-12, end_v);
    edge(values, "factor_5a_minus", 40e-12, end_v);
    values["factor_5a_plus.shift"] = plus_shift_v;
    values["factor_5a_minus.shift"] = minus_shift_v;
    return values;
}

const std::map<std::string, double> intended_shift = {{"factor_5a_plus", 0.068}, {"factor_5a_minus", -0.068}};

}  // namespace

// ----------------------------------------------------------------------------
// check 1 : 2 % on the drain currents
// ----------------------------------------------------------------------------

TEST(SecondChecksThreshold, NfetCurrentJustInsideAndPast) {
    EXPECT_TRUE(thresholds(nfet_target_na * 1.0199, pfet_target_na).at(0).pass);
    EXPECT_TRUE(thresholds(nfet_target_na * 0.9801, pfet_target_na).at(0).pass);
    EXPECT_FALSE(thresholds(nfet_target_na * 1.0201, pfet_target_na).at(0).pass);
    EXPECT_FALSE(thresholds(nfet_target_na * 0.9799, pfet_target_na).at(0).pass);
}

TEST(SecondChecksThreshold, PfetCurrentJustInsideAndPast) {
    EXPECT_TRUE(thresholds(nfet_target_na, pfet_target_na * 1.0199).at(1).pass);
    EXPECT_TRUE(thresholds(nfet_target_na, pfet_target_na * 0.9801).at(1).pass);
    EXPECT_FALSE(thresholds(nfet_target_na, pfet_target_na * 1.0201).at(1).pass);
    EXPECT_FALSE(thresholds(nfet_target_na, pfet_target_na * 0.9799).at(1).pass);
}

TEST(SecondChecksThreshold, SwappedTargetsFail) {
    const std::vector<Row> rows = thresholds(pfet_target_na, nfet_target_na);
    EXPECT_FALSE(rows.at(0).pass);
    EXPECT_FALSE(rows.at(1).pass);
}

TEST(SecondChecksThreshold, MissingCurrentThrows) {
    EXPECT_THROW(threshold_rows({{"device.drain_n", 433e-9}}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// 10 % relative rows of checks 2, 3 and 5
// ----------------------------------------------------------------------------

TEST(SecondChecksRelative, TenPercentJustInsideAndPast) {
    EXPECT_TRUE(relative_row("2", "", "fF", 2.0, 2.0 * 1.0999, figure_limit).pass);
    EXPECT_TRUE(relative_row("2", "", "fF", 2.0, 2.0 * 0.9001, figure_limit).pass);
    EXPECT_FALSE(relative_row("2", "", "fF", 2.0, 2.0 * 1.1001, figure_limit).pass);
    EXPECT_FALSE(relative_row("2", "", "fF", 2.0, 2.0 * 0.8999, figure_limit).pass);
}

TEST(SecondChecksRelative, NegativeFlowValueUsesItsMagnitude) {
    EXPECT_TRUE(relative_row("5b", "", "ps", -10.0, -10.999, figure_limit).pass);
    EXPECT_FALSE(relative_row("5b", "", "ps", -10.0, -11.001, figure_limit).pass);
}

TEST(SecondChecksRelative, ZeroFlowOrNotANumberFails) {
    EXPECT_FALSE(relative_row("3", "", "ps", 0.0, 0.0, figure_limit).pass);
    EXPECT_FALSE(relative_row("3", "", "ps", 0.0, 1e-3, figure_limit).pass);
    EXPECT_FALSE(relative_row("3", "", "ps", 10.0, std::nan(""), figure_limit).pass);
}

// ----------------------------------------------------------------------------
// check 4 : 2 % on g, 0.05 + 2 % on p, rise and fall g > 20 % apart
// ----------------------------------------------------------------------------

TEST(SecondChecksEffort, GJustInsideAndPast) {
    EXPECT_TRUE(relative_row("4a", "", "", 1.0, 1.0199, g_limit).pass);
    EXPECT_TRUE(relative_row("4a", "", "", 1.0, 0.9801, g_limit).pass);
    EXPECT_FALSE(relative_row("4a", "", "", 1.0, 1.0201, g_limit).pass);
    EXPECT_FALSE(relative_row("4a", "", "", 1.0, 0.9799, g_limit).pass);
}

TEST(SecondChecksEffort, PJustInsideAndPast) {
    // limit 0.05 + 0.02 x 2 = 0.09
    EXPECT_TRUE(intercept_row("4b", "", 2.0, 2.0899).pass);
    EXPECT_TRUE(intercept_row("4b", "", 2.0, 1.9101).pass);
    EXPECT_FALSE(intercept_row("4b", "", 2.0, 2.0901).pass);
    EXPECT_FALSE(intercept_row("4b", "", 2.0, 1.9099).pass);
    EXPECT_EQ(intercept_row("4b", "", 2.0, 2.0).limit, "0.0900");
}

TEST(SecondChecksEffort, PFloorHoldsAtZeroAndNegativeFlowValue) {
    EXPECT_TRUE(intercept_row("4b", "", 0.0, 0.0499).pass);
    EXPECT_FALSE(intercept_row("4b", "", 0.0, 0.0501).pass);
    EXPECT_TRUE(intercept_row("4b", "", -2.0, -2.0899).pass);
    EXPECT_FALSE(intercept_row("4b", "", -2.0, -2.0901).pass);
    EXPECT_FALSE(intercept_row("4b", "", 2.0, std::nan("")).pass);
}

TEST(SecondChecksEffort, RiseAboveFallApart) {
    EXPECT_TRUE(apart_row("4c", "", 1.0, 1.2001).pass);
    EXPECT_FALSE(apart_row("4c", "", 1.0, 1.1999).pass);
    EXPECT_EQ(apart_row("4c", "", 1.0, 2.8).limit, "> 20.000%");
}

TEST(SecondChecksEffort, FallAboveRiseApart) {
    EXPECT_TRUE(apart_row("4c", "", 1.0, 0.7999).pass);
    EXPECT_FALSE(apart_row("4c", "", 1.0, 0.8001).pass);
}

TEST(SecondChecksEffort, ApartIsRelativeToFallG) {
    EXPECT_TRUE(apart_row("4c", "", 1.0, 1.21).pass);
    EXPECT_FALSE(apart_row("4c", "", 1.21, 1.0).pass);
}

TEST(SecondChecksEffort, TwoPointFitRecoversLine) {
    // D = tau (g h + p) with tau 10 ps, g 1.5, p 2.5, Cin 2 fF, h 5 and 15
    const TwoPointEffort fit = two_point_effort(100e-12, 250e-12, 0.01, 0.03, 10e-12, 2e-15);
    EXPECT_NEAR(fit.g, 1.5, 1e-12);
    EXPECT_NEAR(fit.p, 2.5, 1e-12);
}

TEST(SecondChecksEffort, RowsTakeTheirOwnLimits) {
    const std::vector<Row> rows = effort_rows(" span", 1.0, 2.0, 2.8, {1.0201, 2.0});
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_FALSE(rows.at(0).pass);
    EXPECT_TRUE(rows.at(1).pass);
    EXPECT_TRUE(rows.at(2).pass);
    EXPECT_EQ(rows.at(0).figure, "a21oi_1 A1 fall g span");
}

TEST(SecondChecksEffort, SmallestSlewPickedInBothOrders) {
    const json ascending = parsed(R"({"index": {"slews_ns": [0.01, 0.5]},
        "effort": {"cell_fall": [{"slew_ns": 0.01, "tag": 1}, {"slew_ns": 0.5, "tag": 2}]}})");
    const json descending = parsed(R"({"index": {"slews_ns": [0.5, 0.01]},
        "effort": {"cell_fall": [{"slew_ns": 0.5, "tag": 2}, {"slew_ns": 0.01, "tag": 1}]}})");
    EXPECT_EQ(smallest_slew_entry(ascending, "cell_fall", "a").at("tag"), 1);
    EXPECT_EQ(smallest_slew_entry(descending, "cell_fall", "d").at("tag"), 1);
}

TEST(SecondChecksEffort, SmallestSlewMissingOrTwiceThrows) {
    const json missing = parsed(R"({"index": {"slews_ns": [0.01, 0.5]},
        "effort": {"cell_fall": [{"slew_ns": 0.5}]}})");
    const json twice = parsed(R"({"index": {"slews_ns": [0.01]},
        "effort": {"cell_fall": [{"slew_ns": 0.01}, {"slew_ns": 0.01}]}})");
    EXPECT_THROW(smallest_slew_entry(missing, "cell_fall", "m"), std::runtime_error);
    EXPECT_THROW(smallest_slew_entry(twice, "cell_fall", "t"), std::runtime_error);
    EXPECT_THROW(smallest_slew_entry(missing, "cell_rise", "m"), std::runtime_error);
}

TEST(SecondChecksEffort, WidestSegmentPickedInBothOrders) {
    EXPECT_EQ(widest_segment(parsed("[0.0005, 0.01, 0.04, 0.05]")), 1u);
    EXPECT_EQ(widest_segment(parsed("[0.0005, 0.03, 0.04, 0.05]")), 0u);
    EXPECT_EQ(widest_segment(parsed("[0.0005, 0.01, 0.02, 0.05]")), 2u);
}

TEST(SecondChecksEffort, SegmentMatchOrRefusal) {
    const json entry = parsed(R"({"single_line": false, "segments": [
        {"low_pf": 0.01, "high_pf": 0.02, "g": 1.0}, {"low_pf": 0.02, "high_pf": 0.05, "g": 1.1}]})");
    EXPECT_EQ(segment_between(entry, 0.02, 0.05, "s").at("g"), 1.1);
    EXPECT_EQ(segment_between(entry, 0.02 * (1 + 0.5e-9), 0.05, "s").at("g"), 1.1);
    EXPECT_THROW(segment_between(entry, 0.02 * (1 + 2e-9), 0.05, "s"), std::runtime_error);
    EXPECT_THROW(segment_between(entry, 0.01, 0.05, "s"), std::runtime_error);
}

TEST(SecondChecksEffort, SingleLineOrUnflaggedFitThrows) {
    const json single = parsed(R"({"single_line": true, "segments": [{"low_pf": 0.01, "high_pf": 0.02}]})");
    const json unflagged = parsed(R"({"segments": [{"low_pf": 0.01, "high_pf": 0.02}]})");
    const json text_flag = parsed(R"({"single_line": "no", "segments": [{"low_pf": 0.01, "high_pf": 0.02}]})");
    EXPECT_THROW(segment_between(single, 0.01, 0.02, "s"), std::runtime_error);
    EXPECT_THROW(segment_between(unflagged, 0.01, 0.02, "s"), std::runtime_error);
    EXPECT_THROW(segment_between(text_flag, 0.01, 0.02, "s"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// check 5 : 10 % and the same sign
// ----------------------------------------------------------------------------

TEST(SecondChecksEffect, TenPercentJustInsideAndPast) {
    EXPECT_TRUE(effect_row("5a", "", 18.0, 18.0 * 1.0999).pass);
    EXPECT_FALSE(effect_row("5a", "", 18.0, 18.0 * 1.1001).pass);
    EXPECT_TRUE(effect_row("5b", "", -18.0, -18.0 * 0.9001).pass);
    EXPECT_FALSE(effect_row("5b", "", -18.0, -18.0 * 0.8999).pass);
}

TEST(SecondChecksEffect, SignJustSameAndJustOpposite) {
    const Row same = effect_row("5a", "", 1.0, 1e-9);
    const Row opposite = effect_row("5a", "", 1.0, -1e-9);
    EXPECT_EQ(same.difference.find("sign"), std::string::npos);
    EXPECT_NE(opposite.difference.find("sign"), std::string::npos);
    EXPECT_FALSE(opposite.pass);
}

TEST(SecondChecksEffect, OppositeSignFailsInBothOrders) {
    EXPECT_FALSE(effect_row("5a", "", 18.0, -18.0).pass);
    EXPECT_FALSE(effect_row("5a", "", -18.0, 18.0).pass);
    EXPECT_NE(effect_row("5a", "", -18.0, 18.0).difference.find("sign"), std::string::npos);
}

TEST(SecondChecksEffect, EffectIsHalfTheDelayChange) {
    EXPECT_NEAR(factor_effect(factor_values(0.068, -0.068, 0.0), fall_case(), intended_shift), 10.0, 1e-9);
}

TEST(SecondChecksEffect, ShiftReadbackJustInsideAndPast) {
    EXPECT_NO_THROW(factor_effect(factor_values(0.068 + 0.9e-6, -0.068, 0.0), fall_case(), intended_shift));
    EXPECT_THROW(factor_effect(factor_values(0.068 + 1.1e-6, -0.068, 0.0), fall_case(), intended_shift),
                 std::runtime_error);
    EXPECT_THROW(factor_effect(factor_values(0.068, -0.068 - 1.1e-6, 0.0), fall_case(), intended_shift),
                 std::runtime_error);
}

TEST(SecondChecksEffect, UnsettledOutputThrows) {
    EXPECT_THROW(factor_effect(factor_values(0.068, -0.068, 0.1), fall_case(), intended_shift), std::runtime_error);
}

TEST(SecondChecksEffect, ReportedEffectNeedsFourNumbers) {
    const json good = parsed(R"({"factor_effects": [
        {"edge": "fall", "quantity": "delay", "effect_ps": [18.8, 0.5, 3.0, 1.0]}]})");
    const json short_list = parsed(R"({"factor_effects": [
        {"edge": "fall", "quantity": "delay", "effect_ps": [18.8, 0.5, 3.0]}]})");
    const json text_entry = parsed(R"({"factor_effects": [
        {"edge": "fall", "quantity": "delay", "effect_ps": ["18.8", 0.5, 3.0, 1.0]}]})");
    EXPECT_DOUBLE_EQ(reported_effect(good, fall_case(), "m"), 18.8);
    EXPECT_THROW(reported_effect(short_list, fall_case(), "m"), std::runtime_error);
    EXPECT_THROW(reported_effect(text_entry, fall_case(), "m"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// settled output and delay
// ----------------------------------------------------------------------------

TEST(SecondChecksSettled, RisingOutputJustInsideAndPast) {
    EXPECT_NO_THROW(require_settled({{"run.end", 1.8 - 0.0179}}, "run", true, "s"));
    EXPECT_THROW(require_settled({{"run.end", 1.8 - 0.0181}}, "run", true, "s"), std::runtime_error);
}

TEST(SecondChecksSettled, FallingOutputJustInsideAndPast) {
    EXPECT_NO_THROW(require_settled({{"run.end", 0.0179}}, "run", false, "s"));
    EXPECT_THROW(require_settled({{"run.end", 0.0181}}, "run", false, "s"), std::runtime_error);
    EXPECT_THROW(require_settled({{"run.end", -0.0181}}, "run", false, "s"), std::runtime_error);
}

TEST(SecondChecksSettled, DelayWithUnsettledOutputThrows) {
    Values values;
    edge(values, "run", 30e-12, 0.9);
    EXPECT_THROW(delay_of(values, "run", true, "s"), std::runtime_error);
    EXPECT_THROW(delay_of(values, "run", false, "s"), std::runtime_error);
}

TEST(SecondChecksSettled, DelayMustBePositive) {
    Values values;
    edge(values, "run", 1e-15, 1.8);
    EXPECT_DOUBLE_EQ(delay_of(values, "run", true, "s"), 1e-15);
    edge(values, "run", 0.0, 1.8);
    EXPECT_THROW(delay_of(values, "run", true, "s"), std::runtime_error);
}

TEST(SecondChecksSettled, MissingDelayOrEndThrows) {
    EXPECT_THROW(delay_of({{"run.end", 1.8}}, "run", true, "s"), std::runtime_error);
    EXPECT_THROW(delay_of({{"run.delay", 30e-12}}, "run", true, "s"), std::runtime_error);
}

TEST(SecondChecksSettled, InputChargeSignAndSettling) {
    const Values good = {{"charge_rise.charge", -3.6e-15}, {"charge_rise.end", 0.0},
                         {"charge_fall.charge", 3.6e-15}, {"charge_fall.end", 1.8}};
    EXPECT_NEAR(input_capacitance(good), 2e-15, 1e-24);

    Values flipped = good;
    flipped["charge_rise.charge"] = 3.6e-15;
    EXPECT_THROW(input_capacitance(flipped), std::runtime_error);

    Values unsettled = good;
    unsettled["charge_fall.end"] = 1.7;
    EXPECT_THROW(input_capacitance(unsettled), std::runtime_error);
}

TEST(SecondChecksSettled, TauFromMeanOfBothEdges) {
    // mean delay rises by 50 ps over a load step of 29 input capacitances
    const double input_f = (tau_load_high_f - tau_load_low_f) / 29.0;
    Values values;
    edge(values, "tau_low_fall", 20e-12, 0.0);
    edge(values, "tau_low_rise", 40e-12, 1.8);
    edge(values, "tau_high_fall", 60e-12, 0.0);
    edge(values, "tau_high_rise", 100e-12, 1.8);
    EXPECT_NEAR(tau_of(values, input_f), 50e-12 / 29.0, 1e-18);
    EXPECT_THROW(tau_of(values, 0.0), std::runtime_error);

    values["tau_high_rise.end"] = 0.0;
    EXPECT_THROW(tau_of(values, input_f), std::runtime_error);
}

// ----------------------------------------------------------------------------
// JSON accessors
// ----------------------------------------------------------------------------

TEST(SecondChecksJson, MissingKeyThrows) {
    const json node = parsed(R"({"tau_s": 1e-11})");
    EXPECT_THROW(member(node, "range", "f"), std::runtime_error);
    EXPECT_THROW(number(node, "range", "f"), std::runtime_error);
    EXPECT_THROW(member(parsed("[1]"), "range", "f"), std::runtime_error);
}

TEST(SecondChecksJson, WrongTypeThrows) {
    const json node = parsed(R"({"tau_s": "1e-11", "list": [], "object": {}, "flag": true, "output": 1})");
    EXPECT_THROW(number(node, "tau_s", "f"), std::runtime_error);
    EXPECT_THROW(number(node, "flag", "f"), std::runtime_error);
    EXPECT_THROW(array_of(node, "list", "f"), std::runtime_error);
    EXPECT_THROW(array_of(node, "object", "f"), std::runtime_error);
    EXPECT_THROW(text_of(node, "output", "f"), std::runtime_error);
}

TEST(SecondChecksJson, GoodValuesRead) {
    const json node = parsed(R"({"tau_s": 1.08877e-11, "list": [1], "output": "Y"})");
    EXPECT_DOUBLE_EQ(number(node, "tau_s", "f"), 1.08877e-11);
    EXPECT_EQ(array_of(node, "list", "f").size(), 1u);
    EXPECT_EQ(text_of(node, "output", "f"), "Y");
}

TEST(SecondChecksJson, MeanPinAndItsRefusals) {
    EXPECT_NEAR(mean_pin(parsed(R"({"pins": {"A": {"rise_pf": 0.002, "fall_pf": 0.004}}})"), "A", "m"), 3e-15,
                1e-27);
    EXPECT_THROW(mean_pin(parsed(R"({"pins": {"A": {"rise_pf": 0.002}}})"), "A", "m"), std::runtime_error);
    EXPECT_THROW(mean_pin(parsed(R"({"pins": {"B": {"rise_pf": 0.002, "fall_pf": 0.002}}})"), "A", "m"),
                 std::runtime_error);
    EXPECT_THROW(mean_pin(parsed(R"({"pins": {"A": {"rise_pf": 0.002, "fall_pf": 0.0}}})"), "A", "m"),
                 std::runtime_error);
    EXPECT_THROW(mean_pin(parsed(R"({"pins": {"A": {"rise_pf": -0.002, "fall_pf": 0.002}}})"), "A", "m"),
                 std::runtime_error);
}

TEST(SecondChecksJson, OnlyGroupPicksOneOrThrows) {
    const json model = parsed(R"({"groups": [{"related_pin": "A1", "tag": 1}, {"related_pin": "B1", "tag": 2}]})");
    EXPECT_EQ(only_group(model, "B1", "m").at("tag"), 2);
    EXPECT_THROW(only_group(model, "A2", "m"), std::runtime_error);
    EXPECT_THROW(only_group(parsed(R"({"groups": [{"related_pin": "A"}, {"related_pin": "A"}]})"), "A", "m"),
                 std::runtime_error);
    EXPECT_THROW(only_group(parsed(R"({"groups": [{"pin": "A"}]})"), "A", "m"), std::runtime_error);
}

TEST(SecondChecksJson, OnlyEffectPicksDelayOfTheEdge) {
    const json group = parsed(R"({"factor_effects": [
        {"edge": "fall", "quantity": "transition", "tag": 1},
        {"edge": "rise", "quantity": "delay", "tag": 2},
        {"edge": "fall", "quantity": "delay", "tag": 3}]})");
    EXPECT_EQ(only_effect(group, "fall", "m").at("tag"), 3);
    EXPECT_EQ(only_effect(group, "rise", "m").at("tag"), 2);
    EXPECT_THROW(only_effect(parsed(R"({"factor_effects": [{"edge": "fall", "quantity": "transition"}]})"), "fall",
                             "m"),
                 std::runtime_error);
    EXPECT_THROW(only_effect(parsed(R"({"factor_effects": [{"edge": "fall", "quantity": "delay"},
                                                            {"edge": "fall", "quantity": "delay"}]})"),
                             "fall", "m"),
                 std::runtime_error);
}

// ----------------------------------------------------------------------------
// files, numbers and logs
// ----------------------------------------------------------------------------

TEST(SecondChecksFiles, MissingFileThrows) {
    EXPECT_THROW(read_file(testing::TempDir() + "second_no_such_file.json"), std::runtime_error);
    EXPECT_THROW(load_json(testing::TempDir() + "second_no_such_file.json"), std::runtime_error);
}

TEST(SecondChecksFiles, GarbledJsonThrows) {
    const std::string path = temporary("second_garbled.json", "{\"tau_s\": 1e-11,");
    EXPECT_THROW(load_json(path), std::runtime_error);
    EXPECT_DOUBLE_EQ(number(load_json(temporary("second_good.json", "{\"tau_s\": 1e-11}")), "tau_s", "f"), 1e-11);
}

TEST(SecondChecksFiles, ParseNumberRefusesGarbledText) {
    EXPECT_DOUBLE_EQ(parse_number("4.3334e-07", "w"), 4.3334e-07);
    EXPECT_THROW(parse_number("", "w"), std::runtime_error);
    EXPECT_THROW(parse_number("4.33e-07x", "w"), std::runtime_error);
    EXPECT_THROW(parse_number("$&delay", "w"), std::runtime_error);
    EXPECT_THROW(parse_number("nan", "w"), std::runtime_error);
    EXPECT_THROW(parse_number("inf", "w"), std::runtime_error);
}

TEST(SecondChecksFiles, LogParsedIntoLabelledValues) {
    const Values values = parse_log("Circuit: bench\nSECOND run delay=3e-11 end=1.8\nSECOND complete\n", "l");
    EXPECT_DOUBLE_EQ(value_of(values, "run.delay", "l"), 3e-11);
    EXPECT_DOUBLE_EQ(value_of(values, "run.end", "l"), 1.8);
    EXPECT_THROW(value_of(values, "run.shift", "l"), std::runtime_error);
}

TEST(SecondChecksFiles, GarbledLogThrows) {
    EXPECT_THROW(parse_log("SECOND run delay=3e-11\n", "l"), std::runtime_error);
    EXPECT_THROW(parse_log("SECOND run delay 3e-11\nSECOND complete\n", "l"), std::runtime_error);
    EXPECT_THROW(parse_log("SECOND run delay=3e-11q\nSECOND complete\n", "l"), std::runtime_error);
    EXPECT_THROW(parse_log("SECOND run delay=\nSECOND complete\n", "l"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// deck templates
// ----------------------------------------------------------------------------

TEST(SecondChecksDeck, FillReplacesEveryMark) {
    EXPECT_EQ(fill("a {{X}} b {{X}} {{Y}}", {{"X", "1"}, {"Y", "{2}"}}, "t"), "a 1 b 1 {2}");
}

TEST(SecondChecksDeck, UnfilledMarkThrows) {
    EXPECT_THROW(fill("a {{X}} b {{Z}}", {{"X", "1"}}, "t"), std::runtime_error);
    EXPECT_THROW(fill("a {{X}}", {{"X", "1"}, {"Y", "2"}}, "t"), std::runtime_error);
}

TEST(SecondChecksDeck, CommittedTemplatesFillCompletely) {
    const std::string folder = std::string(PROJECT_ROOT) + "/tests/second/";
    EXPECT_NO_THROW(fill(read_file(folder + "inv_1.sp"), {{"PDK_ROOT", "kit"}, {"RUNS", ""}}, "inv_1.sp"));
    EXPECT_NO_THROW(fill(read_file(folder + "a21oi_1.sp"), {{"PDK_ROOT", "kit"}, {"RUNS", ""}}, "a21oi_1.sp"));
    EXPECT_THROW(fill(read_file(folder + "device.sp"), {{"PDK_ROOT", "kit"}}, "device.sp"), std::runtime_error);
}

TEST(SecondChecksDeck, EdgeDirectionStatedOnBothSignals) {
    const std::string rising = edge_deck({"r", true, 1e-11, 1e-15, "", ""});
    const std::string falling = edge_deck({"f", false, 1e-11, 1e-15, "", ""});
    EXPECT_NE(rising.find("v(a)=0.9 rise=1"), std::string::npos);
    EXPECT_NE(rising.find("v(y)=0.9 fall=1"), std::string::npos);
    EXPECT_NE(falling.find("v(a)=0.9 fall=1"), std::string::npos);
    EXPECT_NE(falling.find("v(y)=0.9 rise=1"), std::string::npos);
}
