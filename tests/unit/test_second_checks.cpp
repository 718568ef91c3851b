// ============================================================================
// test_second_checks.cpp : limits and readers of the second checks
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../second/second_lib.hpp"
#include "test_support.hpp"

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
// relative rows of checks 2, 3, 5 and 7
// ----------------------------------------------------------------------------

TEST(SecondChecksRelative, TenPercentJustInsideAndPast) {
    EXPECT_TRUE(relative_row("2", "", "fF", 2.0, 2.0 * 1.0999, figure_limit).pass);
    EXPECT_TRUE(relative_row("2", "", "fF", 2.0, 2.0 * 0.9001, figure_limit).pass);
    EXPECT_FALSE(relative_row("2", "", "fF", 2.0, 2.0 * 1.1001, figure_limit).pass);
    EXPECT_FALSE(relative_row("2", "", "fF", 2.0, 2.0 * 0.8999, figure_limit).pass);
}

TEST(SecondChecksRelative, TauFivePercentJustInsideAndPast) {
    EXPECT_TRUE(relative_row("3", "tau", "ps", 10.0, 10.499, tau_limit).pass);
    EXPECT_TRUE(relative_row("3", "tau", "ps", 10.0, 9.501, tau_limit).pass);
    EXPECT_FALSE(relative_row("3", "tau", "ps", 10.0, 10.501, tau_limit).pass);
    EXPECT_FALSE(relative_row("3", "tau", "ps", 10.0, 9.499, tau_limit).pass);
    EXPECT_EQ(relative_row("3", "tau", "ps", 10.0, 10.0, tau_limit).limit, "5%");
}

TEST(SecondChecksRelative, FailedRowStatesItsValues) {
    const Row row = relative_row("3", "tau", "ps", 0.0108875, 10.8802, tau_limit);
    EXPECT_FALSE(row.pass);
    EXPECT_EQ(outside_message(row),
              "second computation outside its limit: tau flow 0.0108875 ps, second 10.8802 ps, limit 5%");
    EXPECT_EQ(outside_message(intercept_row("4a", "p", 768.0, 0.768751)),
              "second computation outside its limit: p flow 768, second 0.768751, limit 38.4000");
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
// checks 4 and 7 : 5 % or 0.01 on p, 2 % on g
// ----------------------------------------------------------------------------

TEST(SecondChecksEffort, GJustInsideAndPast) {
    EXPECT_TRUE(relative_row("7a", "", "", 1.0, 1.0199, g_limit).pass);
    EXPECT_TRUE(relative_row("7a", "", "", 1.0, 0.9801, g_limit).pass);
    EXPECT_FALSE(relative_row("7a", "", "", 1.0, 1.0201, g_limit).pass);
    EXPECT_FALSE(relative_row("7a", "", "", 1.0, 0.9799, g_limit).pass);
}

TEST(SecondChecksEffort, PJustInsideAndPast) {
    // 5 % of 2 is 0.1
    EXPECT_TRUE(intercept_row("4a", "", 2.0, 2.0999).pass);
    EXPECT_TRUE(intercept_row("4a", "", 2.0, 1.9001).pass);
    EXPECT_FALSE(intercept_row("4a", "", 2.0, 2.1001).pass);
    EXPECT_FALSE(intercept_row("4a", "", 2.0, 1.8999).pass);
    EXPECT_EQ(intercept_row("4a", "", 2.0, 2.0).limit, "0.1000");
}

TEST(SecondChecksEffort, PFloorJustInsideAndPast) {
    // 5 % of 0.1 is 0.005, below the floor of 0.01
    EXPECT_TRUE(intercept_row("4a", "", 0.1, 0.1099).pass);
    EXPECT_FALSE(intercept_row("4a", "", 0.1, 0.1101).pass);
    EXPECT_FALSE(intercept_row("4a", "", 0.1, 0.0899).pass);
    EXPECT_TRUE(intercept_row("4a", "", 0.0, -0.0099).pass);
    EXPECT_FALSE(intercept_row("4a", "", 0.0, 0.0101).pass);
    EXPECT_EQ(intercept_row("4a", "", 0.1, 0.1).limit, "0.0100");
}

TEST(SecondChecksEffort, PNegativeOrNotANumber) {
    EXPECT_TRUE(intercept_row("4a", "", -2.0, -2.0999).pass);
    EXPECT_FALSE(intercept_row("4a", "", -2.0, -2.1001).pass);
    EXPECT_FALSE(intercept_row("4a", "", 2.0, std::nan("")).pass);
    EXPECT_FALSE(intercept_row("4a", "", std::nan(""), 2.0).pass);
}

TEST(SecondChecksEffort, PCatchesTheUnitFault) {
    // input in pF against a load in fF: p a thousand times too large
    EXPECT_FALSE(intercept_row("4a", "", 0.767905e3, 0.768751).pass);
    EXPECT_FALSE(intercept_row("4a", "", 0.767905, 0.768751e3).pass);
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
    const SideState inverting{};
    const Values good = {{"charge_A_rise.charge", -3.6e-15}, {"charge_A_rise.end", 0.0},
                         {"charge_A_fall.charge", 3.6e-15}, {"charge_A_fall.end", 1.8}};
    EXPECT_NEAR(input_capacitance(good, "A", inverting, "s"), 2e-15, 1e-24);

    Values flipped = good;
    flipped["charge_A_rise.charge"] = 3.6e-15;
    EXPECT_THROW(input_capacitance(flipped, "A", inverting, "s"), std::runtime_error);

    Values unsettled = good;
    unsettled["charge_A_fall.end"] = 1.7;
    EXPECT_THROW(input_capacitance(unsettled, "A", inverting, "s"), std::runtime_error);

    EXPECT_THROW(input_capacitance(good, "B1", inverting, "s"), std::runtime_error);
}

TEST(SecondChecksSettled, InputChargeOfAFollowingOutput) {
    SideState following;
    following.negative = false;
    const Values good = {{"charge_A_rise.charge", -3.6e-15}, {"charge_A_rise.end", 1.8},
                         {"charge_A_fall.charge", 3.6e-15}, {"charge_A_fall.end", 0.0}};
    EXPECT_NEAR(input_capacitance(good, "A", following, "s"), 2e-15, 1e-24);
    EXPECT_THROW(input_capacitance(good, "A", SideState{}, "s"), std::runtime_error);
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
    EXPECT_NO_THROW(fill(read_file(folder + "bufinv_8.sp"), {{"PDK_ROOT", "kit"}, {"RUNS", ""}}, "bufinv_8.sp"));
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

TEST(SecondChecksDeck, RunsDriveTheRelatedPinAndHoldTheSides) {
    const std::string run = edge_deck({"r", true, 1e-11, 1e-15, side_setup({{"A2", true}, {"B1", false}}), "", "a1"});
    EXPECT_NE(run.find("alter va1 pwl = [ 0 0 "), std::string::npos);
    EXPECT_NE(run.find("alter va2 pwl = [ 0 1.8 1 1.8 ]"), std::string::npos);
    EXPECT_NE(run.find("alter vb1 pwl = [ 0 0 1 0 ]"), std::string::npos);
    EXPECT_NE(run.find("v(a1)=0.9 rise=1"), std::string::npos);

    const std::string charge = charge_deck("c", false, "b1", side_setup({{"A1", true}}));
    EXPECT_NE(charge.find("alter va1 pwl = [ 0 1.8 1 1.8 ]"), std::string::npos);
    EXPECT_NE(charge.find("alter vb1 pwl = [ 0 1.8 "), std::string::npos);
    EXPECT_NE(charge.find("integ i(vb1)"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Liberty reader of check 6
// ----------------------------------------------------------------------------

namespace {

const char* small_liberty = R"(/* header { with braces } */
library ("small") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            function : "!A";
            timing () {
                related_pin : "A";
                cell_fall ("t2x3") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.011, 0.012, 0.013", \
                        "0.021, 0.022, 0.023");
                }
            }
        }
    }
}
)";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("test text lacks " + from);
    return text.replace(at, from.size(), to);
}

LibertyTable small_table(const std::string& text, const std::string& name = "cell_fall") {
    return liberty_table(parse_liberty(text, "s.lib"), "inv", "Y", "A", name, "s.lib");
}

}  // namespace

TEST(SecondChecksLiberty, TableRead) {
    const LibertyTable table = small_table(small_liberty);
    EXPECT_EQ(table.index_1, (std::vector<double>{0.01, 0.5}));
    EXPECT_EQ(table.index_2, (std::vector<double>{0.001, 0.01, 0.1}));
    ASSERT_EQ(table.values.size(), 2u);
    EXPECT_DOUBLE_EQ(table.values[1][2], 0.023);
}

TEST(SecondChecksLiberty, MissingTablePinOrArcThrows) {
    EXPECT_THROW(small_table(small_liberty, "rise_transition"), std::runtime_error);
    EXPECT_THROW(small_table(replaced(small_liberty, "pin (\"Y\")", "pin (\"Z\")")), std::runtime_error);
    EXPECT_THROW(small_table(replaced(small_liberty, "related_pin : \"A\"", "related_pin : \"B\"")),
                 std::runtime_error);
    EXPECT_THROW(small_table(replaced(small_liberty, "cell (\"inv\")", "cell (\"buf\")")), std::runtime_error);
    EXPECT_THROW(small_table(replaced(small_liberty, "index_2 (\"0.001, 0.01, 0.1\");", "")), std::runtime_error);
}

TEST(SecondChecksLiberty, GarbledRowThrows) {
    EXPECT_THROW(small_table(replaced(small_liberty, "0.022", "0.02x")), std::runtime_error);
    EXPECT_THROW(small_table(replaced(small_liberty, "0.022, ", "")), std::runtime_error);
    EXPECT_THROW(small_table(replaced(small_liberty, "0.022, ", "0.022, , ")), std::runtime_error);
    EXPECT_THROW(small_table(replaced(small_liberty, ", \\\n                        \"0.021, 0.022, 0.023\"", "")),
                 std::runtime_error);
}

TEST(SecondChecksLiberty, GarbledSyntaxThrows) {
    EXPECT_THROW(parse_liberty(replaced(small_liberty, "function : \"!A\";", "function : \"!A\""), "s"),
                 std::runtime_error);
    EXPECT_THROW(parse_liberty(replaced(small_liberty, "\"0.01, 0.5\"", "\"0.01, 0.5"), "s"), std::runtime_error);
    EXPECT_THROW(parse_liberty(replaced(small_liberty, "/* header", "/ header"), "s"), std::runtime_error);
    EXPECT_THROW(parse_liberty(std::string(small_liberty) + "}\n", "s"), std::runtime_error);
    EXPECT_THROW(parse_liberty(std::string(small_liberty).substr(0, std::string(small_liberty).size() - 3), "s"),
                 std::runtime_error);
    EXPECT_THROW(parse_liberty("", "s"), std::runtime_error);
}

TEST(SecondChecksLiberty, TwoArcsFromOnePinThrow) {
    const std::string arc = "            timing () {\n                related_pin : \"A\";\n            }\n";
    EXPECT_THROW(small_table(replaced(small_liberty, "            timing () {", arc + "            timing () {")),
                 std::runtime_error);
}

TEST(SecondChecksLiberty, AxisPositionWithinPrintTolerance) {
    const std::vector<double> axis = {0.0050541525, 0.0080317975};
    EXPECT_EQ(axis_position(axis, 0.0080317975 * (1 + 0.9e-7), print_tolerance, "a"), 1u);
    EXPECT_THROW(axis_position(axis, 0.0080317975 * (1 + 1.1e-7), print_tolerance, "a"), std::runtime_error);
    EXPECT_THROW(axis_position({0.01, 0.01}, 0.01, print_tolerance, "a"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// check 6 : slow 3-sigma point
// ----------------------------------------------------------------------------

namespace {

// index 5 x 5, whose middle [2][2] is not a node
json grid_with_nodes(const char* node_slews, const char* node_loads) {
    json grid = parsed(R"({"index": {"slews_ns": [0.1, 0.2, 0.3, 0.4, 0.5],
                                    "loads_pf": [1, 2, 3, 4, 5]}})");
    grid["sub_grid"] = {{"slews_ns", parsed(node_slews)}, {"loads_pf", parsed(node_loads)}};
    return grid;
}

// gradient (3, 0, 4, 0) ps with the terms out of their usual order
json ends_surrogate(const char* terms, const char* coefficients) {
    json surrogate = parsed(R"({"tau_ps": 10, "input_pf": 0.002,
        "sub_grid": {"slews_ns": [0.1], "loads_pf": [0.001, 0.004]},
        "slews": [{"slew_ns": 0.1, "single_line": false, "ends_ps": [
            {"term_names": ["1", "x1", "x2", "x3", "x4"], "coefficients": [9, 9, 9, 9, 9]}, {}]}]})");
    surrogate["slews"][0]["ends_ps"][1] = {{"term_names", parsed(terms)}, {"coefficients", parsed(coefficients)}};
    return surrogate;
}

}  // namespace

TEST(SecondChecksSlowPoint, MiddleNodePickedFromEitherSide) {
    const json below = grid_with_nodes("[0.1, 0.2, 0.5]", "[3]");
    const json above = grid_with_nodes("[0.1, 0.4, 0.5]", "[3]");
    const Entry low = middle_node(below["index"], below["sub_grid"], "b");
    const Entry high = middle_node(above["index"], above["sub_grid"], "a");
    EXPECT_EQ(low.slew, 1u);
    EXPECT_EQ(high.slew, 3u);
    EXPECT_EQ(high.load, 2u);
    EXPECT_DOUBLE_EQ(high.load_pf, 3.0);
}

TEST(SecondChecksSlowPoint, MiddleNodeNearerWinsInBothOrders) {
    const json first = grid_with_nodes("[0.1, 0.4]", "[1, 3]");
    const json second = grid_with_nodes("[0.2, 0.5]", "[3, 5]");
    EXPECT_EQ(middle_node(first["index"], first["sub_grid"], "f").slew, 3u);
    EXPECT_EQ(middle_node(second["index"], second["sub_grid"], "s").slew, 1u);
    const json tie = grid_with_nodes("[0.2, 0.4]", "[3]");
    EXPECT_EQ(middle_node(tie["index"], tie["sub_grid"], "t").slew, 1u);
}

TEST(SecondChecksSlowPoint, NoNodeOnTheIndexThrows) {
    const json none = grid_with_nodes("[0.15]", "[3]");
    EXPECT_THROW(middle_node(none["index"], none["sub_grid"], "n"), std::runtime_error);
    const json garbled = grid_with_nodes("[0.1, \"0.2\"]", "[3]");
    EXPECT_THROW(middle_node(garbled["index"], garbled["sub_grid"], "g"), std::runtime_error);
}

TEST(SecondChecksSlowPoint, EndSurfaceByTermName) {
    const SlowPoint point = slow_point_at(
        ends_surrogate(R"(["x3", "1", "x2", "x1^2", "x4", "x1*x3", "x1"])", "[4, 50, 0, 1, 0, 2, 3]"), 0.1, 0.004, "e");
    EXPECT_NEAR(point.gradient_ps[0], 3.0, 1e-12);
    EXPECT_NEAR(point.gradient_ps[2], 4.0, 1e-12);
    EXPECT_NEAR(point.three_sigma_ps, 5.0, 1e-12);
    EXPECT_NEAR(point.point[0], 0.6, 1e-12);
    EXPECT_NEAR(point.point[2], 0.8, 1e-12);
    EXPECT_NEAR(point.linear_ps, 5.0, 1e-12);
    // x1^2 0.36 plus 2 x1 x3 0.96
    EXPECT_NEAR(point.curvature_ps, 0.36 + 0.96, 1e-12);
    EXPECT_NEAR(point.shift_ps, 5.0 + 1.32, 1e-12);
}

TEST(SecondChecksSlowPoint, SingleLineFromGAndP) {
    json surrogate = ends_surrogate("[\"1\"]", "[0]");
    surrogate["slews"][0] = parsed(R"({"slew_ns": 0.1, "single_line": true,
        "g": {"term_names": ["1", "x1", "x2", "x3", "x4"], "coefficients": [1, 0.1, 0, 0, 0]},
        "p": {"term_names": ["1", "x1", "x2", "x3", "x4", "x2^2"], "coefficients": [2, 0, 0, 0.8, 0, 0.5]}})");
    // h = 2, so the gradient is 10 (0.2, 0, 0.8, 0) ps
    const SlowPoint point = slow_point_at(surrogate, 0.1, 0.004, "l");
    EXPECT_NEAR(point.gradient_ps[0], 2.0, 1e-12);
    EXPECT_NEAR(point.gradient_ps[2], 8.0, 1e-12);
    EXPECT_NEAR(point.curvature_ps, 0.0, 1e-12);
    EXPECT_NEAR(point.shift_ps, std::sqrt(68.0), 1e-12);
}

TEST(SecondChecksSlowPoint, GarbledSurfaceThrows) {
    const double slew = 0.1, load = 0.004;
    EXPECT_THROW(slow_point_at(ends_surrogate(R"(["1", "x1", "x2", "x3"])", "[0, 1, 1, 1]"), slew, load, "m"),
                 std::runtime_error);
    EXPECT_THROW(slow_point_at(ends_surrogate(R"(["1", "x1", "x2", "x3", "x4"])", "[0, 1, 1, 1]"), slew, load, "c"),
                 std::runtime_error);
    EXPECT_THROW(slow_point_at(ends_surrogate(R"(["1", "x1", "x2", "x3", "x5"])", "[0, 1, 1, 1, 1]"), slew, load,
                               "u"),
                 std::runtime_error);
    EXPECT_THROW(slow_point_at(ends_surrogate(R"(["1", "x1", "x2", "x3", "x4", "x1"])", "[0, 1, 1, 1, 1, 1]"), slew,
                               load, "d"),
                 std::runtime_error);
    EXPECT_THROW(slow_point_at(ends_surrogate(R"(["1", "x1", "x2", "x3", "x4", "x1^3"])", "[0, 1, 1, 1, 1, 1]"),
                               slew, load, "p"),
                 std::runtime_error);
    EXPECT_THROW(slow_point_at(ends_surrogate(R"(["1", "x1", "x2", "x3", "x4"])", "[0, 0, 0, 0, 0]"), slew, load,
                               "z"),
                 std::runtime_error);
}

TEST(SecondChecksSlowPoint, NodeMissingThrows) {
    const json surrogate = ends_surrogate(R"(["1", "x1", "x2", "x3", "x4"])", "[0, 1, 1, 1, 1]");
    EXPECT_NO_THROW(slow_point_at(surrogate, 0.1, 0.004, "n"));
    EXPECT_THROW(slow_point_at(surrogate, 0.2, 0.004, "n"), std::runtime_error);
    EXPECT_THROW(slow_point_at(surrogate, 0.1, 0.003, "n"), std::runtime_error);
    json flagless = surrogate;
    flagless["slews"][0].erase("single_line");
    EXPECT_THROW(slow_point_at(flagless, 0.1, 0.004, "n"), std::runtime_error);
}

TEST(SecondChecksSlowPoint, PointJustInsideAndPast) {
    const Coded flow = {0.9747, -0.0186, 0.2228, 0.0025};
    EXPECT_TRUE(point_row("6a", "", flow, {0.9747 + 1.99e-4, -0.0186, 0.2228, 0.0025}).pass);
    EXPECT_FALSE(point_row("6a", "", flow, {0.9747 + 2.01e-4, -0.0186, 0.2228, 0.0025}).pass);
    EXPECT_FALSE(point_row("6a", "", flow, {0.9747, -0.0186, 0.2228, 0.0025 - 2.01e-4}).pass);
    EXPECT_FALSE(point_row("6a", "", flow, {0.9747, std::nan(""), 0.2228, 0.0025}).pass);
}

TEST(SecondChecksSlowPoint, WorstComponentInBothOrders) {
    const Coded flow = {0.5, 0.5, 0.5, 0.5};
    const Row first = point_row("6a", "", flow, {0.5003, 0.5001, 0.5, 0.5});
    const Row last = point_row("6a", "", flow, {0.5001, 0.5, 0.5, 0.4997});
    EXPECT_DOUBLE_EQ(first.second, 0.5003);
    EXPECT_NE(first.difference.find("x1"), std::string::npos);
    EXPECT_DOUBLE_EQ(last.second, 0.4997);
    EXPECT_NE(last.difference.find("x4"), std::string::npos);
}

TEST(SecondChecksSlowPoint, ShiftAbsoluteLimitJustInsideAndPast) {
    EXPECT_TRUE(slow_shift_row("6c", "", 19.3238, 19.3238 + 0.0099).pass);
    EXPECT_TRUE(slow_shift_row("6c", "", 19.3238, 19.3238 - 0.0099).pass);
    EXPECT_FALSE(slow_shift_row("6c", "", 19.3238, 19.3238 + 0.0101).pass);
    EXPECT_FALSE(slow_shift_row("6c", "", 19.3238, 19.3238 - 0.0101).pass);
    EXPECT_EQ(slow_shift_row("6c", "", 19.3238, 19.3238).limit, "0.0100");
}

TEST(SecondChecksSlowPoint, ShiftRelativeLimitJustInsideAndPast) {
    // 1 % of 0.5 ps is 0.005 ps, below the 0.01 ps floor
    EXPECT_TRUE(slow_shift_row("6d", "", 0.5 + 0.0049, 0.5).pass);
    EXPECT_FALSE(slow_shift_row("6d", "", 0.5 + 0.0051, 0.5).pass);
    EXPECT_FALSE(slow_shift_row("6d", "", 0.5 - 0.0051, 0.5).pass);
    EXPECT_FALSE(slow_shift_row("6d", "", std::nan(""), 0.5).pass);
}

TEST(SecondChecksSlowPoint, FlowPointAndStateRead) {
    const json table = parsed(R"({"points": [[[0.1, 0.2, 0.3, 0.4]], [[1, 0, 0, 0], [0, 1, 0, 0]]],
                                  "states": [[0], [0, 2]]})");
    EXPECT_DOUBLE_EQ(flow_point(table, 1, 1, "t")[1], 1.0);
    EXPECT_EQ(flow_state(table, 1, 1, "t"), 2);
    EXPECT_THROW(flow_point(table, 0, 1, "t"), std::runtime_error);
    EXPECT_THROW(flow_state(table, 2, 0, "t"), std::runtime_error);
    EXPECT_THROW(flow_point(parsed(R"({"points": [[[0.1, 0.2, 0.3]]]})"), 0, 0, "t"), std::runtime_error);
    EXPECT_THROW(flow_point(parsed(R"({"points": [[[0.1, 0.2, "0.3", 0.4]]]})"), 0, 0, "t"), std::runtime_error);
    EXPECT_THROW(flow_state(parsed(R"({"states": [[0.5]]})"), 0, 0, "t"), std::runtime_error);
}

TEST(SecondChecksSlowPoint, DesignStateMustBeOne) {
    EXPECT_EQ(design_state(parsed(R"({"design_states": [2]})"), "g"), 2);
    EXPECT_THROW(design_state(parsed(R"({"design_states": [0, 1]})"), "g"), std::runtime_error);
    EXPECT_THROW(design_state(parsed(R"({"design_states": []})"), "g"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// sample cells and side states
// ----------------------------------------------------------------------------

TEST(SecondChecksSides, InverterHasOneStateWithoutSides) {
    const std::vector<SideState> states = side_states(cell_bench("inv_1"), "A");
    ASSERT_EQ(states.size(), 1u);
    EXPECT_TRUE(states[0].levels.empty());
    EXPECT_TRUE(states[0].negative);
}

TEST(SecondChecksSides, StatesAscendWithTheFirstInputMostSignificant) {
    const std::vector<SideState> b1 = side_states(cell_bench("a21oi_1"), "B1");
    ASSERT_EQ(b1.size(), 3u);
    EXPECT_EQ(levels_text(b1[0].levels), "A1=0 A2=0");
    EXPECT_EQ(levels_text(b1[1].levels), "A1=0 A2=1");
    EXPECT_EQ(levels_text(b1[2].levels), "A1=1 A2=0");
    const std::vector<SideState> a2 = side_states(cell_bench("a21oi_1"), "A2");
    ASSERT_EQ(a2.size(), 1u);
    EXPECT_EQ(levels_text(a2[0].levels), "A1=1 B1=0");
}

TEST(SecondChecksSides, UnknownCellOrPinThrows) {
    EXPECT_THROW(cell_bench("nokit_inv_1"), std::runtime_error);
    EXPECT_THROW(side_states(cell_bench("a21oi_1"), "A"), std::runtime_error);
}

TEST(SecondChecksSides, GroupStateByNumberAndSense) {
    const CellBench& cell = cell_bench("a21oi_1");
    const json negative = parsed(R"({"timing_sense": "negative_unate"})");
    EXPECT_EQ(levels_text(group_state(cell, negative, "B1", 2, "g").levels), "A1=1 A2=0");
    EXPECT_EQ(levels_text(group_state(cell, negative, "B1", 0, "g").levels), "A1=0 A2=0");
    EXPECT_THROW(group_state(cell, negative, "B1", 3, "g"), std::runtime_error);
    EXPECT_THROW(group_state(cell, negative, "B1", -1, "g"), std::runtime_error);
    EXPECT_THROW(group_state(cell, parsed(R"({"timing_sense": "positive_unate"})"), "B1", 0, "g"),
                 std::runtime_error);
    EXPECT_THROW(group_state(cell, parsed(R"({"timing_sense": "non_unate"})"), "B1", 0, "g"), std::runtime_error);
    EXPECT_THROW(group_state(cell, parsed("{}"), "B1", 0, "g"), std::runtime_error);
}

TEST(SecondChecksSides, ModelMustBeOfTheBenchCell) {
    const CellBench& cell = cell_bench("a21oi_1");
    const json good = {{"cell", "sky130_fd_sc_hd__a21oi_1"}, {"functions", {{"Y", "!((A1&A2) | B1)"}}}};
    EXPECT_NO_THROW(require_cell(good, cell, "m"));

    json other_function = good;
    other_function["functions"]["Y"] = "!(A1&A2)";
    EXPECT_THROW(require_cell(other_function, cell, "m"), std::runtime_error);
    json other_cell = good;
    other_cell["cell"] = "sky130_fd_sc_hd__a21o_1";
    EXPECT_THROW(require_cell(other_cell, cell, "m"), std::runtime_error);
    json no_function = good;
    no_function.erase("functions");
    EXPECT_THROW(require_cell(no_function, cell, "m"), std::runtime_error);
}

TEST(SecondChecksSides, CasesCoverEveryInputAndEdgeOnce) {
    for (const CellBench& cell : sample_cells) {
        for (const std::string& pin : cell.inputs) {
            EXPECT_EQ(std::count_if(pin_cases.begin(), pin_cases.end(),
                                    [&](const PinCase& item) { return item.cell == cell.name && item.pin == pin; }),
                      1)
                << cell.name << " " << pin;
            for (const std::string edge : {"fall", "rise"})
                EXPECT_EQ(std::count_if(effort_cases.begin(), effort_cases.end(),
                                        [&](const EffortCase& item) {
                                            return item.cell == cell.name && item.related == pin && item.edge == edge;
                                        }),
                          1)
                    << cell.name << " " << pin << " " << edge;
        }
    }
    EXPECT_EQ(pin_cases.size(), 5u);
    EXPECT_EQ(effort_cases.size(), 10u);
}

// ----------------------------------------------------------------------------
// check 4 : loads, plans and the second g and p
// ----------------------------------------------------------------------------

namespace {

const char* segment_fit = R"({"single_line": false, "slew_ns": 0.01, "segments": [
    {"low_pf": 0.001, "high_pf": 0.003, "g": 1.0, "p": 2.0},
    {"low_pf": 0.003, "high_pf": 0.009, "g": 1.1, "p": 1.8}]})";

// inv_1 with tau 10 ps and 2 fF on A, fall g 1 p 2, rise g 2 p 3
json inverter_model() {
    return parsed(R"({"cell": "sky130_fd_sc_hd__inv_1", "functions": {"Y": "!A"}, "tau_s": 1e-11,
        "pins": {"A": {"rise_pf": 0.002, "fall_pf": 0.002}},
        "groups": [{"related_pin": "A", "output": "Y", "timing_sense": "negative_unate", "design_states": [0],
            "index": {"slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.003, 0.009]},
            "slowest_state": {"fall": [[0, 0, 0], [0, 0, 0]], "rise": [[0, 0, 0], [0, 0, 0]]},
            "effort": {
                "cell_fall": [{"slew_ns": 0.01, "single_line": false, "segments": [
                    {"low_pf": 0.001, "high_pf": 0.003, "g": 1.0, "p": 2.0},
                    {"low_pf": 0.003, "high_pf": 0.009, "g": 0.9, "p": 2.2}]},
                    {"slew_ns": 0.1, "single_line": true, "g": 1.0, "p": 5.0}],
                "cell_rise": [{"slew_ns": 0.01, "single_line": false, "segments": [
                    {"low_pf": 0.001, "high_pf": 0.003, "g": 2.0, "p": 3.0},
                    {"low_pf": 0.003, "high_pf": 0.009, "g": 1.9, "p": 3.2}]},
                    {"slew_ns": 0.1, "single_line": true, "g": 2.0, "p": 6.0}]}}]})");
}

const EffortCase& effort_case(const std::string& id) {
    for (const EffortCase& item : effort_cases)
        if (item.p_id == id) return item;
    throw std::logic_error("no case " + id);
}

const Row& row_of(const std::vector<Row>& rows, const std::string& id) {
    for (const Row& row : rows)
        if (row.id == id) return row;
    throw std::logic_error("no row " + id);
}

}  // namespace

TEST(SecondChecksLoads, TwoSmallestLoadsInBothOrders) {
    const json entry = parsed(segment_fit);
    const FittedLoads ascending = fitted_loads(entry, {0.001, 0.003, 0.009}, "a");
    const FittedLoads descending = fitted_loads(entry, {0.009, 0.003, 0.001}, "d");
    EXPECT_EQ(ascending.positions, (std::vector<std::size_t>{0, 1}));
    EXPECT_EQ(descending.positions, (std::vector<std::size_t>{2, 1}));
    EXPECT_DOUBLE_EQ(descending.g, 1.0);
    EXPECT_DOUBLE_EQ(descending.p, 2.0);
    EXPECT_FALSE(descending.single_line);
}

TEST(SecondChecksLoads, SingleLineTakesEveryLoad) {
    const FittedLoads line =
        fitted_loads(parsed(R"({"single_line": true, "g": 1.5, "p": 2.5})"), {0.001, 0.003, 0.009}, "l");
    EXPECT_TRUE(line.single_line);
    EXPECT_EQ(line.positions, (std::vector<std::size_t>{0, 1, 2}));
    EXPECT_DOUBLE_EQ(line.p, 2.5);
    EXPECT_THROW(fitted_loads(parsed(R"({"single_line": true, "g": 1.5})"), {0.001, 0.003}, "l"),
                 std::runtime_error);
}

TEST(SecondChecksLoads, MissingSegmentOrGarbledLoadsThrow) {
    const json entry = parsed(segment_fit);
    EXPECT_THROW(fitted_loads(entry, {0.002, 0.003, 0.009}, "m"), std::runtime_error);
    EXPECT_THROW(fitted_loads(entry, {0.001, 0.001, 0.003}, "t"), std::runtime_error);
    EXPECT_THROW(fitted_loads(entry, {0.001}, "o"), std::runtime_error);
    EXPECT_THROW(fitted_loads(parsed(R"({"single_line": "no"})"), {0.001, 0.003}, "f"), std::runtime_error);
    EXPECT_THROW(fitted_loads(parsed(R"({"segments": []})"), {0.001, 0.003}, "f"), std::runtime_error);
}

TEST(SecondChecksLoads, LeastPositionInBothOrders) {
    EXPECT_EQ(least_position({0.01, 0.02, 0.5}), 0u);
    EXPECT_EQ(least_position({0.5, 0.02, 0.01}), 2u);
    EXPECT_EQ(least_position({0.02, 0.01, 0.01}), 1u);
    EXPECT_THROW(least_position({}), std::runtime_error);
}

TEST(SecondChecksPlan, PlanOfTheSmallestSlewAndSegment) {
    const EffortPlan fall = plan_effort(inverter_model(), effort_case("4a"));
    EXPECT_TRUE(fall.input_rises);
    EXPECT_DOUBLE_EQ(fall.slew_ns, 0.01);
    EXPECT_EQ(fall.loads_pf, (std::vector<double>{0.001, 0.003}));
    EXPECT_EQ(fall.states, (std::vector<int>{0, 0}));
    EXPECT_DOUBLE_EQ(fall.flow_g, 1.0);
    EXPECT_DOUBLE_EQ(fall.flow_p, 2.0);
    const EffortPlan rise = plan_effort(inverter_model(), effort_case("4b"));
    EXPECT_FALSE(rise.input_rises);
    EXPECT_DOUBLE_EQ(rise.flow_p, 3.0);
    EXPECT_EQ(span_text(rise), " 1-3 fF");

    const std::string runs = effort_runs(fall);
    EXPECT_NE(runs.find("effort_A_fall_0"), std::string::npos);
    EXPECT_NE(runs.find("effort_A_fall_1"), std::string::npos);
    EXPECT_NE(runs.find("alter @cload[capacitance] = 3e-15"), std::string::npos);
}

TEST(SecondChecksPlan, SlowestStateOfEachLoad) {
    json model = parsed(R"j({"cell": "sky130_fd_sc_hd__a21oi_1", "functions": {"Y": "!((A1&A2) | B1)"},
        "groups": [{"related_pin": "B1", "output": "Y", "timing_sense": "negative_unate",
            "index": {"slews_ns": [0.01], "loads_pf": [0.001, 0.003]},
            "slowest_state": {"fall": [[2, 1]], "rise": [[0, 0]]},
            "effort": {"cell_fall": [{"slew_ns": 0.01, "single_line": false, "segments": [
                {"low_pf": 0.001, "high_pf": 0.003, "g": 0.7, "p": 0.9}]}]}}]})j");
    const EffortPlan plan = plan_effort(model, effort_case("4i"));
    EXPECT_EQ(plan.states, (std::vector<int>{2, 1}));
    EXPECT_EQ(levels_text(plan.sides[0]), "A1=1 A2=0");
    EXPECT_EQ(levels_text(plan.sides[1]), "A1=0 A2=1");
    EXPECT_THROW(plan_effort(model, effort_case("4j")), std::runtime_error);
    EXPECT_THROW(plan_effort(model, effort_case("4e")), std::runtime_error);

    model["groups"][0]["slowest_state"]["fall"][0][1] = 3;
    EXPECT_THROW(plan_effort(model, effort_case("4i")), std::runtime_error);
    model["groups"][0]["slowest_state"]["fall"] = parsed("[[2]]");
    EXPECT_THROW(plan_effort(model, effort_case("4i")), std::runtime_error);
}

TEST(SecondChecksPlan, WrongCellOrMissingFitThrows) {
    EXPECT_THROW(plan_effort(inverter_model(), effort_case("4c")), std::runtime_error);
    json model = inverter_model();
    model["groups"][0]["effort"].erase("cell_rise");
    EXPECT_NO_THROW(plan_effort(model, effort_case("4a")));
    EXPECT_THROW(plan_effort(model, effort_case("4b")), std::runtime_error);
    model["groups"][0]["output"] = "X";
    EXPECT_THROW(plan_effort(model, effort_case("4a")), std::runtime_error);
}

TEST(SecondChecksPlan, SecondEffortRecoversTheLine) {
    // tau 10 ps, 2 fF, so h is 0.5 and 1.5 and D = 25 and 35 ps for g 1, p 2
    const EffortPlan plan = plan_effort(inverter_model(), effort_case("4a"));
    Values values;
    edge(values, "effort_A_fall_0", 25e-12, 0.0);
    edge(values, "effort_A_fall_1", 35e-12, 0.0);
    const SecondEffort second = second_effort(values, plan, 10e-12, 2e-15, "s");
    EXPECT_NEAR(second.g, 1.0, 1e-12);
    EXPECT_NEAR(second.p, 2.0, 1e-12);
    EXPECT_NEAR(second.h[1], 1.5, 1e-12);

    const std::vector<Row> rows = effort_rows(plan, second);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].id, "4a");
    EXPECT_EQ(rows[0].figure, "inv_1 A fall p 1-3 fF");
    EXPECT_TRUE(rows[0].pass);
    EXPECT_EQ(rows[1].id, "7a");
    EXPECT_TRUE(rows[1].pass);
    EXPECT_EQ(rows[0].notes.at(0), "0.01 ns, state 0 (no side inputs), D 25.0000 35.0000 ps, h 0.5000 1.5000");
}

TEST(SecondChecksPlan, SecondEffortLeastSquaresOverALine) {
    EffortPlan plan = plan_effort(inverter_model(), effort_case("4a"));
    plan.loads_pf = {0.001, 0.003, 0.009};
    plan.states = {0, 0, 0};
    plan.sides = {{}, {}, {}};
    Values values;
    // 25, 35 and 65 ps lie on g 1, p 2; the middle one is raised by 3 ps
    edge(values, "effort_A_fall_0", 25e-12, 0.0);
    edge(values, "effort_A_fall_1", 38e-12, 0.0);
    edge(values, "effort_A_fall_2", 65e-12, 0.0);
    const SecondEffort second = second_effort(values, plan, 10e-12, 2e-15, "s");
    // h 0.5, 1.5 and 4.5 about a mean of 13/6, with a spread of 26/3
    EXPECT_NEAR(second.g, 1.0 - 0.6 / 26.0, 1e-9);
    EXPECT_NEAR(second.p, 2.15, 1e-9);
}

TEST(SecondChecksPlan, SecondEffortNeedsTauCapacitanceAndDelays) {
    const EffortPlan plan = plan_effort(inverter_model(), effort_case("4a"));
    Values values;
    edge(values, "effort_A_fall_0", 25e-12, 0.0);
    edge(values, "effort_A_fall_1", 35e-12, 0.0);
    EXPECT_THROW(second_effort(values, plan, 0.0, 2e-15, "s"), std::runtime_error);
    EXPECT_THROW(second_effort(values, plan, 10e-12, 0.0, "s"), std::runtime_error);
    EXPECT_THROW(second_effort(values, plan, std::nan(""), 2e-15, "s"), std::runtime_error);
    values.erase("effort_A_fall_1.delay");
    EXPECT_THROW(second_effort(values, plan, 10e-12, 2e-15, "s"), std::runtime_error);
    values["effort_A_fall_1.delay"] = 35e-12;
    values["effort_A_fall_1.end"] = 1.8;
    EXPECT_THROW(second_effort(values, plan, 10e-12, 2e-15, "s"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// cell rows and the planted unit fault
// ----------------------------------------------------------------------------

namespace {

Inputs inverter_only(const json& inverter) {
    Inputs inputs;
    inputs.models["inv_1"] = inverter;
    inputs.unread_models["bufinv_8"] = "cannot read bufinv_8";
    inputs.unread_models["a21oi_1"] = "cannot read a21oi_1";
    return inputs;
}

// inv_1 runs of 2 fF and tau 10 ps, fall g 1 p 2, rise g 2 p 3
Values inverter_runs() {
    const double step = (tau_load_high_f - tau_load_low_f) / 2e-15 * 10e-12;
    Values values = {{"charge_A_rise.charge", -3.6e-15}, {"charge_A_rise.end", 0.0},
                     {"charge_A_fall.charge", 3.6e-15}, {"charge_A_fall.end", 1.8}};
    edge(values, "tau_low_fall", 20e-12, 0.0);
    edge(values, "tau_low_rise", 40e-12, 1.8);
    edge(values, "tau_high_fall", 20e-12 + step, 0.0);
    edge(values, "tau_high_rise", 40e-12 + step, 1.8);
    edge(values, "effort_A_fall_0", 25e-12, 0.0);
    edge(values, "effort_A_fall_1", 35e-12, 0.0);
    edge(values, "effort_A_rise_0", 40e-12, 1.8);
    edge(values, "effort_A_rise_1", 60e-12, 1.8);
    return values;
}

std::vector<Row> rows_of(const Inputs& inputs, const Values& inverter) {
    std::vector<CellPlan> plans;
    std::vector<Session> sessions;
    for (const CellBench& cell : sample_cells) {
        plans.push_back(plan_cell(inputs, cell.name));
        Session session;
        if (cell.name == "inv_1")
            session.values = inverter;
        else
            session.failure = "ngspice failed on " + cell.name;
        sessions.push_back(session);
    }
    return cell_rows(inputs, plans, sessions);
}

}  // namespace

TEST(SecondChecksCellRows, InverterRowsPass) {
    const std::vector<Row> rows = rows_of(inverter_only(inverter_model()), inverter_runs());
    EXPECT_EQ(rows.size(), 28u);
    for (const std::string id : {"2a", "3", "4a", "4b", "7a", "7b"}) EXPECT_TRUE(row_of(rows, id).pass) << id;
    EXPECT_NEAR(row_of(rows, "3").second, 10.0, 1e-9);
    EXPECT_NEAR(row_of(rows, "4b").second, 3.0, 1e-9);
    EXPECT_NEAR(row_of(rows, "7b").second, 2.0, 1e-9);
}

TEST(SecondChecksCellRows, UnitFaultFailsTauAndPOnValue) {
    json faulty = inverter_model();
    faulty["tau_s"] = 1e-14;
    for (const std::string edge : {"cell_fall", "cell_rise"})
        for (json& segment : faulty["groups"][0]["effort"][edge][0]["segments"])
            segment["p"] = segment["p"].get<double>() * 1e3;
    const std::vector<Row> rows = rows_of(inverter_only(faulty), inverter_runs());
    for (const std::string id : {"3", "4a", "4b"}) {
        EXPECT_FALSE(row_of(rows, id).pass) << id;
        EXPECT_TRUE(row_of(rows, id).failure.empty()) << id;
    }
    for (const std::string id : {"2a", "7a", "7b"}) EXPECT_TRUE(row_of(rows, id).pass) << id;
    EXPECT_EQ(outside_message(row_of(rows, "3")),
              "second computation outside its limit: tau flow 0.01 ps, second 10 ps, limit 5%");
}

TEST(SecondChecksCellRows, MissingModelOrSessionFailsEveryRowWithItsReason) {
    const std::vector<Row> rows = rows_of(inverter_only(inverter_model()), inverter_runs());
    for (const std::string id : {"2b", "2c", "2e", "4c", "4e", "4j", "7d", "7i", "5a", "5b"}) {
        EXPECT_FALSE(row_of(rows, id).pass) << id;
        EXPECT_FALSE(row_of(rows, id).failure.empty()) << id;
    }
    EXPECT_NE(row_of(rows, "2b").failure.find("ngspice failed on bufinv_8"), std::string::npos);
    EXPECT_NE(row_of(rows, "4c").failure.find("cannot read bufinv_8"), std::string::npos);

    Inputs none;
    for (const CellBench& cell : sample_cells) none.unread_models[cell.name] = "cannot read " + cell.name;
    for (const Row& row : rows_of(none, inverter_runs())) {
        EXPECT_FALSE(row.pass) << row.id;
        EXPECT_FALSE(row.failure.empty()) << row.id;
    }
}

TEST(SecondChecksCellRows, MissingFigureFailsItsRows) {
    Values runs = inverter_runs();
    runs.erase("effort_A_rise_1.delay");
    std::vector<Row> rows = rows_of(inverter_only(inverter_model()), runs);
    EXPECT_TRUE(row_of(rows, "4a").pass);
    EXPECT_FALSE(row_of(rows, "4b").pass);
    EXPECT_FALSE(row_of(rows, "7b").pass);

    runs = inverter_runs();
    runs.erase("charge_A_fall.charge");
    rows = rows_of(inverter_only(inverter_model()), runs);
    for (const std::string id : {"2a", "3", "4a", "4b", "7a", "7b"}) EXPECT_FALSE(row_of(rows, id).pass) << id;
}

TEST(SecondChecksPoints, PointsFileMustComeFromTheModelRead) {
    const std::string digest(64, 'a');
    const json points = {{"model_sha256", digest}};
    EXPECT_NO_THROW(require_points_of_model(points, digest, "points"));

    std::string other = digest;
    other.back() = 'b';
    expect_throw_with([&] { require_points_of_model(points, other, "points"); }, "made from model sha256");
    expect_throw_with([&] { require_points_of_model(points, "", "points"); }, "no SHA-256 of the model file");
    expect_throw_with([&] { require_points_of_model(json::object(), digest, "points"); }, "model_sha256");
}

TEST(SecondChecksPoints, FileDigestOfAKnownText) {
    const auto folder = scratch_folder("approxeffort_second_points");
    const std::string path = (folder / "abc.txt").string();
    std::ofstream(path) << "abc";
    EXPECT_EQ(file_sha256(path), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    expect_throw_with([&] { file_sha256((folder / "missing.txt").string()); }, "cannot read");
}

// ----------------------------------------------------------------------------
// check 8 : path delay of the mapped design
// ----------------------------------------------------------------------------

namespace {

std::string recorded_timing(const std::string& name) {
    return read_file(std::string(PROJECT_ROOT) + "/tests/cases/sta/" + name);
}

// fall 0.01 + 0.2 s + 5 c, rise 0.02 + 0.3 s + 8 c, in ns with s in ns and c in pF
const char* path_liberty = R"(library ("path") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("t2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("t2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.017, 0.062", "0.035, 0.08");
                }
                cell_rise ("t2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.031, 0.103", "0.058, 0.13");
                }
            }
        }
    }
}
)";

constexpr double fall_spread_ns = (0.2 + 5) * 0.5e-4;
constexpr double rise_spread_ns = (0.3 + 8) * 0.5e-4;

LibertyGroup path_library(const std::string& text = path_liberty) { return parse_liberty(text, "path.lib"); }

PathStage inverter_stage(const std::string& instance, bool input_rises, double delay_ns) {
    PathStage stage;
    stage.instance = instance;
    stage.cell = "inv";
    stage.input = "A";
    stage.output = "Y";
    stage.input_rises = input_rises;
    stage.output_rises = !input_rises;
    stage.slew_ns = 0.05;
    stage.load_pf = 0.004;
    stage.delay_ns = delay_ns;
    return stage;
}

// two inverters at 0.05 ns and 0.004 pF: 0.04 ns falling, then 0.067 ns rising
ReportedPath inverter_path(double first_ns = 0.04, double second_ns = 0.067, double arrival_ns = 0.107) {
    ReportedPath path;
    path.startpoint = "a";
    path.endpoint = "y";
    path.stages = {inverter_stage("u1", true, first_ns), inverter_stage("u2", false, second_ns)};
    path.arrival_ns = arrival_ns;
    return path;
}

// corners all unequal, so each interval gives its own plane
LibertyTable corner_table() {
    LibertyTable table;
    table.index_1 = {0.1, 0.2, 0.4};
    table.index_2 = {1, 2, 4};
    table.values = {{1, 2, 5}, {3, 7, 11}, {4, 13, 20}};
    return table;
}

std::string without_input_rows(const std::string& log) {
    std::istringstream lines(log);
    std::string kept;
    for (std::string line; std::getline(lines, line);)
        if (!(line.rfind("             0.", 0) == 0 && line.find("sky130_fd_sc_hd__") != std::string::npos))
            kept += line + "\n";
    return kept;
}

std::string without_line(const std::string& log, const std::string& part) {
    const std::size_t at = log.find(part);
    if (at == std::string::npos) throw std::logic_error("test text lacks " + part);
    const std::size_t start = log.rfind('\n', at) + 1;
    return log.substr(0, start) + log.substr(log.find('\n', at) + 1);
}

}  // namespace

TEST(SecondChecksPath, RecordedLogGivesEveryStage) {
    const ReportedPath path = read_sta_path(recorded_timing("time_clean.txt"), "time_clean.txt");
    EXPECT_EQ(path.startpoint, "b[1]");
    EXPECT_EQ(path.endpoint, "cout");
    EXPECT_DOUBLE_EQ(path.arrival_ns, 0.5524);
    ASSERT_EQ(path.stages.size(), 8u);

    const PathStage& first = path.stages[0];
    EXPECT_EQ(first.instance, "_48_");
    EXPECT_EQ(first.cell, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(first.input, "A");
    EXPECT_EQ(first.output, "Y");
    EXPECT_TRUE(first.input_rises);
    EXPECT_FALSE(first.output_rises);
    EXPECT_DOUBLE_EQ(first.slew_ns, 0.05);
    EXPECT_DOUBLE_EQ(first.load_pf, 0.002);
    EXPECT_DOUBLE_EQ(first.delay_ns, 0.0276);

    const PathStage& fourth = path.stages[3];
    EXPECT_EQ(fourth.cell, "sky130_fd_sc_hd__a21oi_1");
    EXPECT_EQ(fourth.input, "B1");
    EXPECT_FALSE(fourth.input_rises);
    EXPECT_TRUE(fourth.output_rises);
    EXPECT_DOUBLE_EQ(fourth.slew_ns, 0.0253);
    EXPECT_DOUBLE_EQ(fourth.load_pf, 0.0082);
    EXPECT_DOUBLE_EQ(fourth.delay_ns, 0.1785);

    double sum = 0;
    for (const PathStage& stage : path.stages) sum += stage.delay_ns;
    EXPECT_NEAR(sum, path.arrival_ns, 1e-4);
}

TEST(SecondChecksPath, LogWithoutInputPinsFails) {
    const std::string log = without_input_rows(recorded_timing("time_clean.txt"));
    ASSERT_EQ(log.find("_48_/A"), std::string::npos);
    expect_throw_with([&] { read_sta_path(log, "old.log"); }, "input_pins");
}

TEST(SecondChecksPath, GarbledLogFails) {
    const std::string log = recorded_timing("time_clean.txt");
    expect_throw_with([&] { read_sta_path("", "s.log"); }, "no end marker");
    expect_throw_with([&] { read_sta_path(log.substr(0, log.size() / 2), "s.log"); }, "no end marker");
    expect_throw_with([&] { read_sta_path(replaced(log, "0.0587", "0.05x7"), "s.log"); }, "unparsed number");
    expect_throw_with([&] { read_sta_path(replaced(log, "   0.0040    0.0580", "  0.0040    0.0580"), "s.log"); },
                      "stands under no field");
    expect_throw_with([&] { read_sta_path(replaced(log, "Description", "Path"), "s.log"); }, "no header");
    expect_throw_with([&] { read_sta_path(replaced(log, "0.0276 v _48_/Y", "0.0276 _48_/Y"), "s.log"); },
                      "no edge");
    expect_throw_with([&] { read_sta_path(without_line(log, "data arrival time"), "s.log"); },
                      "no data arrival time");
    expect_throw_with([&] { read_sta_path(replaced(log, "0.5524   data arrival time", "0.0000   data arrival time"),
                                          "s.log"); },
                      "not positive");
    expect_throw_with([&] { read_sta_path(replaced(log, "_57_/B (sky130_fd_sc_hd__nand2_1)", "_57_/B"), "s.log"); },
                      "unread path row");
    expect_throw_with([&] { read_sta_path(replaced(log, "_58_/Y (sky130", "_59_/Y (sky130"), "s.log"); },
                      "not followed by an output of _58_");
}

TEST(SecondChecksPath, FailedTimingLogsFail) {
    expect_throw_with([&] { read_sta_path(recorded_timing("time_no_path.txt"), "s.log"); }, "0 startpoints");
    expect_throw_with([&] { read_sta_path(recorded_timing("time_unlinked.txt"), "s.log"); }, "OpenSTA reports");
}

TEST(SecondChecksPath, PathWithoutCellOrWithWireDelayFails) {
    const std::string log = recorded_timing("time_clean.txt");
    const std::size_t first = log.find("             0.0500    0.0000    0.0000 ^ _48_/A");
    const std::size_t last = log.find("             0.0680    0.0000    0.5524 ^ cout");
    ASSERT_NE(first, std::string::npos);
    ASSERT_NE(last, std::string::npos);
    expect_throw_with([&] { read_sta_path(log.substr(0, first) + log.substr(last), "s.log"); }, "holds no cell");
    expect_throw_with([&] { read_sta_path(replaced(log, "0.0174    0.0000    0.0276 v _56_/B",
                                                   "0.0174    0.0010    0.0286 v _56_/B"), "s.log"); },
                      "wire delay");
    expect_throw_with([&] { read_sta_path(replaced(log, "0.0500    0.0000    0.0000 ^ b[1] (in)",
                                                   "0.0500    0.0010    0.0010 ^ b[1] (in)"), "s.log"); },
                      "adds a delay");
}

TEST(SecondChecksPath, BilinearOffTheGridInEveryInterval) {
    const LibertyTable table = corner_table();
    EXPECT_DOUBLE_EQ(bilinear(table, 0.2, 2, "t"), 7.0);
    EXPECT_DOUBLE_EQ(bilinear(table, 0.4, 4, "t"), 20.0);
    EXPECT_DOUBLE_EQ(bilinear(table, 0.15, 1.5, "t"), 3.25);
    EXPECT_DOUBLE_EQ(bilinear(table, 0.3, 3, "t"), 12.75);
    // u 0.75 and v 0.25 in the last interval of both axes
    EXPECT_DOUBLE_EQ(bilinear(table, 0.35, 2.5, "t"), 13.0625);
    EXPECT_DOUBLE_EQ(bilinear(table, 0.15, 3, "t"), 0.25 * (2 + 5 + 7 + 11));
}

TEST(SecondChecksPath, BilinearExtrapolatesThroughTheOuterInterval) {
    const LibertyTable table = corner_table();
    EXPECT_DOUBLE_EQ(bilinear(table, 0.5, 4, "t"), -0.5 * 11 + 1.5 * 20);
    EXPECT_DOUBLE_EQ(bilinear(table, 0.05, 1, "t"), 1.5 * 1 - 0.5 * 3);
    EXPECT_DOUBLE_EQ(bilinear(table, 0.4, 5, "t"), -0.5 * 13 + 1.5 * 20);
}

TEST(SecondChecksPath, AxisNeedsTwoAscendingPoints) {
    expect_throw_with([&] { axis_interval({0.1}, 0.1, "a"); }, "fewer than two");
    expect_throw_with([&] { axis_interval({0.2, 0.1}, 0.1, "a"); }, "does not ascend");
    expect_throw_with([&] { axis_interval({0.1, 0.1, 0.2}, 0.1, "a"); }, "does not ascend");
}

TEST(SecondChecksPath, TemplateGivesTheAxisOrder) {
    const LibertyGroup library = path_library();
    const DelayTable delay = delay_table(library, "inv", "Y", "A", "cell_fall", "path.lib");
    EXPECT_FALSE(delay.load_first);
    EXPECT_NEAR(delay_at(delay, 0.05, 0.004, "t"), 0.04, 1e-12);

    // the same numbers as a load-first table
    const std::string turned = replaced(replaced(path_liberty, "variable_1 : \"input_net_transition\"",
                                                 "variable_1 : \"total_output_net_capacitance\""),
                                        "variable_2 : \"total_output_net_capacitance\"",
                                        "variable_2 : \"input_net_transition\"");
    const DelayTable load_first = delay_table(path_library(turned), "inv", "Y", "A", "cell_fall", "path.lib");
    EXPECT_TRUE(load_first.load_first);
    EXPECT_NEAR(delay_at(load_first, 0.001, 0.01, "t"), 0.017, 1e-12);
    EXPECT_NEAR(delay_at(load_first, 0.001, 0.1, "t"), 0.035, 1e-12);
    EXPECT_NEAR(delay_at(load_first, 0.01, 0.01, "t"), 0.062, 1e-12);

    expect_throw_with([&] { delay_table(path_library(replaced(path_liberty, "variable_2 : \"total_output_net_capacitance\"",
                                                                         "variable_2 : \"related_out_total_output_net_capacitance\"")),
                                        "inv", "Y", "A", "cell_fall", "path.lib"); },
                      "has the variables");
    expect_throw_with([&] { delay_table(path_library(replaced(path_liberty, "cell_fall (\"t2x2\")", "cell_fall (\"t9x9\")")),
                                        "inv", "Y", "A", "cell_fall", "path.lib"); },
                      "lu_table_template t9x9");
    expect_throw_with([&] { delay_table(path_library(replaced(path_liberty, "cell_fall (\"t2x2\")", "cell_fall ()")),
                                        "inv", "Y", "A", "cell_fall", "path.lib"); },
                      "names no template");
}

TEST(SecondChecksPath, SpreadOfTheLookupOverThePrinting) {
    const LibertyGroup library = path_library();
    const StageDelay fall = stage_delay(library, inverter_stage("u1", true, 0.04), "path.lib");
    EXPECT_EQ(fall.table, "cell_fall");
    EXPECT_NEAR(fall.delay_ns, 0.04, 1e-12);
    EXPECT_NEAR(fall.spread_ns, fall_spread_ns, 1e-12);
    const StageDelay rise = stage_delay(library, inverter_stage("u2", false, 0.067), "path.lib");
    EXPECT_EQ(rise.table, "cell_rise");
    EXPECT_NEAR(rise.delay_ns, 0.067, 1e-12);
    EXPECT_NEAR(rise.spread_ns, rise_spread_ns, 1e-12);

    // the same spread where the delay falls with slew
    const LibertyGroup falling = path_library(replaced(path_liberty, "values (\"0.017, 0.062\", \"0.035, 0.08\")",
                                                       "values (\"0.053, 0.098\", \"0.035, 0.08\")"));
    const StageDelay against = stage_delay(falling, inverter_stage("u1", true, 0.06), "path.lib");
    EXPECT_NEAR(against.delay_ns, 0.06, 1e-12);
    EXPECT_NEAR(against.spread_ns, fall_spread_ns, 1e-12);

    const std::vector<double> across = box_points({0.1, 0.2, 0.3}, 0.2, 0.01);
    ASSERT_EQ(across.size(), 3u);
    EXPECT_DOUBLE_EQ(across[0], 0.19);
    EXPECT_DOUBLE_EQ(across[1], 0.21);
    EXPECT_DOUBLE_EQ(across[2], 0.2);
    EXPECT_EQ(box_points({0.1, 0.3}, 0.2, 0.01).size(), 2u);
}

TEST(SecondChecksPath, StageJustInsideAndPastItsLimit) {
    const LibertyGroup library = path_library();
    const double limit = path_print_ns + fall_spread_ns;
    for (const double sign : {1.0, -1.0}) {
        const std::vector<Row> inside = path_rows(inverter_path(0.04 + sign * 0.99 * limit), library, "path.lib");
        const std::vector<Row> past = path_rows(inverter_path(0.04 + sign * 1.01 * limit), library, "path.lib");
        EXPECT_TRUE(row_of(inside, "8a").pass) << sign;
        EXPECT_FALSE(row_of(past, "8a").pass) << sign;
        EXPECT_TRUE(row_of(past, "8a").failure.empty()) << sign;
        EXPECT_TRUE(row_of(past, "8b").pass) << sign;
    }
    const std::vector<Row> rows = path_rows(inverter_path(), library, "path.lib");
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(row_of(rows, "8a").figure, "u1 inv A fall");
    EXPECT_EQ(row_of(rows, "8b").figure, "u2 inv A rise");
    EXPECT_NEAR(row_of(rows, "8b").second, 67.0, 1e-9);
    EXPECT_EQ(row_of(rows, "8a").notes.at(0), "cell_fall at 0.0500 ns and 0.0040 pF, input rise, spread 0.2600 ps");
}

TEST(SecondChecksPath, SumJustInsideAndPastItsLimit) {
    const LibertyGroup library = path_library();
    const double limit = path_print_ns + fall_spread_ns + rise_spread_ns;
    for (const double sign : {1.0, -1.0}) {
        const std::vector<Row> inside =
            path_rows(inverter_path(0.04, 0.067, 0.107 + sign * 0.99 * limit), library, "path.lib");
        const std::vector<Row> past =
            path_rows(inverter_path(0.04, 0.067, 0.107 + sign * 1.01 * limit), library, "path.lib");
        EXPECT_TRUE(row_of(inside, "8").pass) << sign;
        EXPECT_FALSE(row_of(past, "8").pass) << sign;
        EXPECT_NE(outside_message(row_of(past, "8")).find("tt path a to y"), std::string::npos);
    }
}

TEST(SecondChecksPath, SwappedEdgeOrFactorOfTwoFails) {
    const LibertyGroup library = path_library();

    // the rise delay reported for a fall, with edges that agree with the sense
    std::vector<Row> rows = path_rows(inverter_path(0.067, 0.04, 0.107), library, "path.lib");
    EXPECT_FALSE(row_of(rows, "8a").pass);
    EXPECT_FALSE(row_of(rows, "8b").pass);
    EXPECT_TRUE(row_of(rows, "8a").failure.empty());

    // an output that follows the input of a negative_unate arc
    ReportedPath path = inverter_path();
    path.stages[0].output_rises = true;
    rows = path_rows(path, library, "path.lib");
    EXPECT_NE(row_of(rows, "8a").failure.find("negative_unate"), std::string::npos);
    EXPECT_FALSE(row_of(rows, "8").pass);
    EXPECT_NE(row_of(rows, "8").failure.find("8a"), std::string::npos);

    rows = path_rows(inverter_path(0.08, 0.134, 0.214), library, "path.lib");
    for (const std::string id : {"8", "8a", "8b"}) EXPECT_FALSE(row_of(rows, id).pass) << id;
}

TEST(SecondChecksPath, MissingCellPinOrTableFailsItsRows) {
    const LibertyGroup library = path_library();
    ReportedPath path = inverter_path();
    path.stages[1].cell = "nand2";
    std::vector<Row> rows = path_rows(path, library, "path.lib");
    EXPECT_TRUE(row_of(rows, "8a").pass);
    EXPECT_NE(row_of(rows, "8b").failure.find("no cell nand2"), std::string::npos);
    EXPECT_NE(row_of(rows, "8").failure.find("8b"), std::string::npos);

    path = inverter_path();
    path.stages[0].input = "B";
    rows = path_rows(path, library, "path.lib");
    EXPECT_NE(row_of(rows, "8a").failure.find("no timing group from B"), std::string::npos);
    EXPECT_FALSE(row_of(rows, "8").pass);

    const LibertyGroup short_row = path_library(replaced(path_liberty, "\"0.031, 0.103\"", "\"0.031\""));
    rows = path_rows(inverter_path(), short_row, "path.lib");
    EXPECT_TRUE(row_of(rows, "8a").pass);
    EXPECT_NE(row_of(rows, "8b").failure.find("a row of 1 values"), std::string::npos);
    EXPECT_FALSE(row_of(rows, "8").pass);
}

TEST(SecondChecksPath, LibraryUnitsMustBeNanosecondsAndPicofarads) {
    EXPECT_NO_THROW(require_path_units(path_library(), "path.lib"));
    expect_throw_with([&] { require_path_units(path_library(replaced(path_liberty, "\"1ns\"", "\"1ps\"")), "p"); },
                      "time unit 1ps");
    expect_throw_with(
        [&] { require_path_units(path_library(replaced(path_liberty, "(1, \"pf\")", "(1, \"ff\")")), "p"); },
        "capacitive load unit");
    expect_throw_with([&] { require_path_units(path_library(replaced(path_liberty, "time_unit : \"1ns\";", "")), "p"); },
                      "no time_unit");
}

TEST(SecondChecksPath, MissingFilesFailTheCheck) {
    const auto folder = scratch_folder("approxeffort_second_path");
    const std::string log = (folder / "sta.log").string();
    const std::string liberty = (folder / "tt.lib").string();
    write_file(log, recorded_timing("time_clean.txt"));
    Inputs inputs;
    inputs.mapping_log_path = log;
    inputs.mapping_liberty_path = (folder / "missing.lib").string();
    expect_throw_with([&] { check_path_delay(inputs); }, "cannot read");
    inputs.mapping_log_path = (folder / "missing.log").string();
    inputs.mapping_liberty_path = liberty;
    write_file(liberty, path_liberty);
    expect_throw_with([&] { check_path_delay(inputs); }, "cannot read");

    // every cell of the recorded path is absent from the small library
    inputs.mapping_log_path = log;
    const std::vector<Row> rows = check_path_delay(inputs);
    ASSERT_EQ(rows.size(), 9u);
    for (const Row& row : rows) EXPECT_FALSE(row.failure.empty()) << row.id;
}

TEST(SecondChecksPath, StageIdentifiers) {
    EXPECT_EQ(stage_id(0), "8a");
    EXPECT_EQ(stage_id(25), "8z");
    EXPECT_EQ(stage_id(26), "8aa");
    EXPECT_EQ(short_cell("sky130_fd_sc_hd__nand2_1"), "nand2_1");
}
