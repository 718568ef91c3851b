// ============================================================================
// test_spice_results.cpp : arc results reading and pass refusals
// ============================================================================
#include <gtest/gtest.h>

#include "test_support.hpp"

#include <array>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/netlist.hpp"
#include "spice/arc_deck.hpp"
#include "spice/results.hpp"

using namespace approxeffort;

namespace {

std::string number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

Subcircuit inverter() {
    Subcircuit cell;
    cell.name = "sky130_fd_sc_hd__inv_1";
    cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    Device n;
    n.name = "X0";
    n.model = "sky130_fd_pr__nfet_01v8";
    n.polarity = Polarity::n;
    Device p;
    p.name = "X1";
    p.model = "sky130_fd_pr__pfet_01v8_hvt";
    p.polarity = Polarity::p;
    cell.devices = {n, p};
    return cell;
}

FactorTable factors() {
    FactorTable table;
    table.vth_n = 0.7;
    table.vth_p = -0.9;
    return table;
}

// one design point with the nfet slow and the pfet fast, one slew, two loads
ArcBench bench(bool positive) {
    ArcBench arc;
    arc.cell = "sky130_fd_sc_hd__inv_1";
    arc.label = "a->y";
    arc.related_pin = "A";
    arc.output = "Y";
    arc.positive = positive;
    arc.points = {FactorPoint{{1, -1, 1, -1}}};
    arc.slews_ns = {0.03};
    arc.loads_pf = {0.0005, 0.01};
    return arc;
}

// nominal delvto of the pfet as the kit sets it
const double pfet_nominal = -0.014;

std::string nominal_lines(const std::string& pfet_mulu0 = "0") {
    return "NOM x0 n delvto=0 mulu0=0\nNOM x1 p delvto=" + number(pfet_nominal) + " mulu0=" + pfet_mulu0 + "\n";
}

// x0 at +0.07 V and mulu0 0.9, x1 at nominal - (-0.09) and mulu0 1.1
std::map<std::string, std::string> readback_fields() {
    return {{"x0", number(0.07) + "," + number(0.9)}, {"x1", number(pfet_nominal + 0.09) + "," + number(1.1)}};
}

std::string readback_line(const std::map<std::string, std::string>& fields, int point = 0) {
    std::string line = "RB point=" + std::to_string(point);
    for (const auto& [key, value] : fields) line += " " + key + "=" + value;
    return line + "\n";
}

// A settled pass with the input at mid-rail at 70 ps and 500 ps.
std::map<std::string, std::string> good_row(int pass, bool positive, double load_pf, double first_delay = 30e-12,
                                            double second_delay = 55e-12) {
    const Conditions conditions;
    const PassWindow window = pass_window(0.03, load_pf, conditions);
    const double first_rail = positive ? 1.8 : 0.0;
    const double second_rail = positive ? 0.0 : 1.8;
    const double ti1 = 70e-12;
    const double ti2 = 500e-12;
    return {
        {"pass", std::to_string(pass)},
        {"point", "0"},
        {"slew_ns", "0.03"},
        {"load_pf", number(load_pf)},
        {"tstop1", number(window.first_stop())},
        {"np1", "212"},
        {"tend1", number(window.first_stop())},
        {"tstop", number(window.second_stop())},
        {"first_rail", number(first_rail)},
        {"second_rail", number(second_rail)},
        {"np", "305"},
        {"tend", number(window.second_stop())},
        {"vs0", number(second_rail)},
        {"vs1", number(first_rail)},
        {"vs2", number(second_rail)},
        {"ti1", number(ti1)},
        {"to1", number(ti1 + first_delay)},
        {"ti2", number(ti2)},
        {"to2", number(ti2 + second_delay)},
        {"lo1", number(ti1 + first_delay - 10e-12)},
        {"hi1", number(ti1 + first_delay + 10e-12)},
        {"lo2", number(ti2 + second_delay - 20e-12)},
        {"hi2", number(ti2 + second_delay + 20e-12)},
        {"dl1", number(first_delay)},
        {"dl2", number(second_delay)},
        {"tr1", "2e-11"},
        {"tr2", "4e-11"},
        {"rb_load1", number(load_pf * 1e-12)},
        {"rb_load", number(load_pf * 1e-12)},
        {"rb_rise", number(window.ramp_s)},
        {"rb_fall", number(window.ramp_s)},
    };
}

// The first edge's line, then the row, as the deck echoes them.
std::string row_line(const std::map<std::string, std::string>& fields) {
    static const char* edge_order[] = {"pass", "point", "slew_ns", "load_pf", "tstop1", "np1", "tend1", "vs0",
                                       "vs1", "ti1", "to1", "lo1", "hi1", "dl1", "tr1", "rb_load1", "rb_rise"};
    static const char* row_order[] = {"pass", "point", "slew_ns", "load_pf", "tstop", "first_rail", "second_rail",
                                      "np", "tend", "vs2", "ti2", "to2", "lo2", "hi2", "dl2", "tr2", "rb_load",
                                      "rb_fall"};
    auto line = [&](const char* tag, const auto& order) {
        std::string text = tag;
        for (const char* key : order) {
            const auto found = fields.find(key);
            if (found != fields.end()) text += std::string(" ") + key + "=" + found->second;
        }
        return text + "\n";
    };
    return line("EDGE", edge_order) + line("ROW", row_order);
}

const std::string complete = "approxeffort-complete passes=2\n";

// Results of the two-load bench with the second pass given by its fields.
std::string two_passes(bool positive, const std::map<std::string, std::string>& second,
                       const std::string& before_second = "") {
    return nominal_lines() + readback_line(readback_fields()) + row_line(good_row(0, positive, 0.0005)) +
           before_second + row_line(second) + complete;
}

ArcResults read(const std::string& text, bool positive = false) {
    std::istringstream in(text);
    return read_arc_results(in, "case.txt", inverter(), bench(positive), factors(), Conditions{});
}

// The second pass of a negative bench, with one field changed.
ArcRow second_with(const std::string& key, const std::string& value, const std::string& before_second = "") {
    auto fields = good_row(1, false, 0.01);
    fields[key] = value;
    const ArcResults results = read(two_passes(false, fields, before_second));
    EXPECT_EQ(results.rows.size(), 2u);
    EXPECT_TRUE(results.rows.at(0).ok) << results.rows.at(0).failure;
    return results.rows.at(1);
}

ArcRow second_without(const std::string& key) {
    auto fields = good_row(1, false, 0.01);
    fields.erase(key);
    return read(two_passes(false, fields)).rows.at(1);
}

void expect_refused(const ArcRow& row, const std::string& reason) {
    EXPECT_FALSE(row.ok);
    EXPECT_NE(row.failure.find(reason), std::string::npos) << row.failure;
}

}  // namespace

// ============================================================================
// good passes and edge mapping
// ============================================================================

TEST(SpiceResults, NegativeBenchFirstEdgeFalls) {
    const ArcResults results = read(two_passes(false, good_row(1, false, 0.01, 40e-12, 25e-12)));
    ASSERT_EQ(results.rows.size(), 2u);
    EXPECT_EQ(results.failed(), 0);
    const ArcRow& row = results.rows[1];
    EXPECT_TRUE(row.ok) << row.failure;
    EXPECT_EQ(row.pass, 1);
    EXPECT_EQ(row.point, 0);
    EXPECT_DOUBLE_EQ(row.slew_ns, 0.03);
    EXPECT_DOUBLE_EQ(row.load_pf, 0.01);
    EXPECT_NEAR(row.fall_delay_s, 40e-12, 1e-18);
    EXPECT_NEAR(row.rise_delay_s, 25e-12, 1e-18);
    EXPECT_NEAR(row.fall_transition_s, 20e-12, 1e-18);
    EXPECT_NEAR(row.rise_transition_s, 40e-12, 1e-18);
}

TEST(SpiceResults, NegativeBenchOtherOrder) {
    const ArcRow row = read(two_passes(false, good_row(1, false, 0.01, 25e-12, 40e-12))).rows.at(1);
    ASSERT_TRUE(row.ok) << row.failure;
    EXPECT_NEAR(row.fall_delay_s, 25e-12, 1e-18);
    EXPECT_NEAR(row.rise_delay_s, 40e-12, 1e-18);
}

TEST(SpiceResults, PositiveBenchFirstEdgeRises) {
    const ArcRow row = read(two_passes(true, good_row(1, true, 0.01, 40e-12, 25e-12)), true).rows.at(1);
    ASSERT_TRUE(row.ok) << row.failure;
    EXPECT_NEAR(row.rise_delay_s, 40e-12, 1e-18);
    EXPECT_NEAR(row.fall_delay_s, 25e-12, 1e-18);
    EXPECT_NEAR(row.rise_transition_s, 20e-12, 1e-18);
    EXPECT_NEAR(row.fall_transition_s, 40e-12, 1e-18);
}

TEST(SpiceResults, PositiveBenchOtherOrder) {
    const ArcRow row = read(two_passes(true, good_row(1, true, 0.01, 25e-12, 40e-12)), true).rows.at(1);
    ASSERT_TRUE(row.ok) << row.failure;
    EXPECT_NEAR(row.rise_delay_s, 25e-12, 1e-18);
    EXPECT_NEAR(row.fall_delay_s, 40e-12, 1e-18);
}

// The edge ends at the later of its 20% and 80% crossings, whichever order
// the output takes them in.
TEST(SpiceResults, EdgeTimesByPassOrder) {
    const ArcRow row = read(two_passes(false, good_row(1, false, 0.01, 40e-12, 25e-12))).rows.at(1);
    ASSERT_TRUE(row.ok) << row.failure;
    EXPECT_NEAR(row.first_end_s, 50e-12, 1e-18);
    EXPECT_NEAR(row.second_end_s, 45e-12, 1e-18);
    EXPECT_NEAR(row.first_transition_s, 20e-12, 1e-18);
    EXPECT_NEAR(row.second_transition_s, 40e-12, 1e-18);
}

TEST(SpiceResults, EdgeEndsAtTheLaterCrossing) {
    auto fields = good_row(1, false, 0.01, 40e-12, 25e-12);
    std::swap(fields["lo1"], fields["hi1"]);
    std::swap(fields["lo2"], fields["hi2"]);
    const ArcRow row = read(two_passes(false, fields)).rows.at(1);
    ASSERT_TRUE(row.ok) << row.failure;
    EXPECT_NEAR(row.first_end_s, 50e-12, 1e-18);
    EXPECT_NEAR(row.second_end_s, 45e-12, 1e-18);
}

TEST(SpiceResults, NoiseLinesBetweenRowsIgnored) {
    const ArcRow row = second_with("np", "305", "No. of Data Rows : 305\nvs0                 =  1.800000e+00\n");
    EXPECT_TRUE(row.ok) << row.failure;
    EXPECT_TRUE(row.messages.empty());
}

// ============================================================================
// refused passes
// ============================================================================

TEST(SpiceResults, OnePlotPointRefused) {
    const ArcRow row = second_with("np", "1", "Error: transient aborted\n");
    expect_refused(row, "transient incomplete");
    ASSERT_EQ(row.messages.size(), 1u);
    EXPECT_EQ(row.messages[0], "Error: transient aborted");
}

TEST(SpiceResults, TwoPlotPointsAccepted) {
    EXPECT_TRUE(second_with("np", "2").ok);
}

TEST(SpiceResults, ShortPlotRefused) {
    const double stop = pass_window(0.03, 0.01, Conditions{}).second_stop();
    expect_refused(second_with("tend", number(stop * (1 - 1.1e-5))), "second transient incomplete");
    EXPECT_TRUE(second_with("tend", number(stop * (1 - 0.9e-5))).ok);
}

TEST(SpiceResults, ShortFirstPlotRefused) {
    const double stop = pass_window(0.03, 0.01, Conditions{}).first_stop();
    expect_refused(second_with("tend1", number(stop * (1 - 1.1e-5))), "first transient incomplete");
    EXPECT_TRUE(second_with("tend1", number(stop * (1 - 0.9e-5))).ok);
    expect_refused(second_with("np1", "1"), "first transient incomplete");
}

TEST(SpiceResults, MissingPlotFieldsRefused) {
    expect_refused(second_without("np"), "second transient incomplete");
    expect_refused(second_without("tend"), "second transient incomplete");
    expect_refused(second_without("np1"), "first transient incomplete");
    expect_refused(second_without("tstop1"), "first transient incomplete");
}

// Each pass echoes its first edge on a line of its own just before its row.
TEST(SpiceResults, FirstEdgeLineMissingRefused) {
    const std::string lines = row_line(good_row(1, false, 0.01));
    const std::string row_only = lines.substr(lines.find("ROW "));
    const ArcResults results = read(nominal_lines() + readback_line(readback_fields()) +
                                    row_line(good_row(0, false, 0.0005)) + row_only + complete);
    EXPECT_TRUE(results.rows.at(0).ok) << results.rows.at(0).failure;
    expect_refused(results.rows.at(1), "first edge line missing");
}

TEST(SpiceResults, FirstEdgeLineOfAnotherPassRefused) {
    const std::string first = row_line(good_row(0, false, 0.0005));
    const std::string second = row_line(good_row(1, false, 0.01));
    // the second pass's row follows the first pass's edge line
    const std::string text = nominal_lines() + readback_line(readback_fields()) + first +
                             first.substr(0, first.find("ROW ")) + second.substr(second.find("ROW ")) + complete;
    expect_refused(read(text).rows.at(1), "first edge line belongs to another pass");
}

TEST(SpiceResults, FirstLoadReadBackRefused) {
    expect_refused(second_with("rb_load1", number(0.01e-12 * (1 + 1.1e-5))), "load read back");
    expect_refused(second_without("rb_load1"), "load read back");
}

TEST(SpiceResults, LoadReadBackJustOutsideRefused) {
    expect_refused(second_with("rb_load", number(0.01e-12 * (1 + 1.1e-5))), "load read back");
    expect_refused(second_with("rb_load", number(0.01e-12 * (1 - 1.1e-5))), "load read back");
}

TEST(SpiceResults, LoadReadBackJustInsideAccepted) {
    EXPECT_TRUE(second_with("rb_load", number(0.01e-12 * (1 + 0.9e-5))).ok);
    EXPECT_TRUE(second_with("rb_load", number(0.01e-12 * (1 - 0.9e-5))).ok);
}

TEST(SpiceResults, RampReadBackRefused) {
    const double ramp = 0.03e-9 / 0.6;
    expect_refused(second_with("rb_rise", number(ramp * (1 + 1.1e-5))), "input ramp");
    expect_refused(second_with("rb_fall", number(ramp * (1 - 1.1e-5))), "input ramp");
    EXPECT_TRUE(second_with("rb_fall", number(ramp * (1 - 0.9e-5))).ok);
}

TEST(SpiceResults, GarbledReadBackRefused) {
    expect_refused(second_with("rb_load", "$&rbc"), "load read back");
    expect_refused(second_without("rb_rise"), "input ramp");
}

TEST(SpiceResults, NfetThresholdReadBackTolerance) {
    // target 0.07 V; the bound is 1e-7 V plus 1e-5 of the value, 0.8 uV
    auto fields = readback_fields();
    fields["x0"] = number(0.07 + 0.85e-6) + ",0.9";
    auto text = nominal_lines() + readback_line(fields) + row_line(good_row(0, false, 0.0005)) +
                row_line(good_row(1, false, 0.01)) + complete;
    const ArcResults outside = read(text);
    expect_refused(outside.rows.at(0), "device x0");
    expect_refused(outside.rows.at(1), "device x0");

    fields["x0"] = number(0.07 - 0.75e-6) + ",0.9";
    text = nominal_lines() + readback_line(fields) + row_line(good_row(0, false, 0.0005)) +
           row_line(good_row(1, false, 0.01)) + complete;
    EXPECT_EQ(read(text).failed(), 0);
}

TEST(SpiceResults, MobilityReadBackTolerance) {
    // target 0.9; ngspice echoes six significant digits, so the bound is 1e-5 of the value, 9 ppm
    auto fields = readback_fields();
    fields["x0"] = "0.07," + number(0.9 * (1 + 1.1e-5));
    auto text = nominal_lines() + readback_line(fields) + row_line(good_row(0, false, 0.0005)) +
                row_line(good_row(1, false, 0.01)) + complete;
    expect_refused(read(text).rows.at(0), "device x0");

    fields["x0"] = "0.07," + number(0.9 * (1 - 0.9e-5));
    text = nominal_lines() + readback_line(fields) + row_line(good_row(0, false, 0.0005)) +
           row_line(good_row(1, false, 0.01)) + complete;
    EXPECT_EQ(read(text).failed(), 0);
}

TEST(SpiceResults, PfetThresholdAddsToNominal) {
    // A read-back of the bare shift, without the kit's nominal, is refused.
    auto fields = readback_fields();
    fields["x1"] = number(0.09) + ",1.1";
    const ArcResults results = read(nominal_lines() + readback_line(fields) + row_line(good_row(0, false, 0.0005)) +
                                    row_line(good_row(1, false, 0.01)) + complete);
    expect_refused(results.rows.at(0), "device x1");
}

TEST(SpiceResults, MobilityReadBackRefused) {
    auto fields = readback_fields();
    fields["x1"] = number(pfet_nominal + 0.09) + ",0.9";
    const ArcResults results = read(nominal_lines() + readback_line(fields) + row_line(good_row(0, false, 0.0005)) +
                                    row_line(good_row(1, false, 0.01)) + complete);
    expect_refused(results.rows.at(0), "device x1");
}

TEST(SpiceResults, MissingDeviceReadBackRefused) {
    auto fields = readback_fields();
    fields.erase("x1");
    const ArcResults results = read(nominal_lines() + readback_line(fields) + row_line(good_row(0, false, 0.0005)) +
                                    row_line(good_row(1, false, 0.01)) + complete);
    expect_refused(results.rows.at(0), "device x1 has no nominal or read-back value");
}

TEST(SpiceResults, GarbledDeviceReadBackRefused) {
    auto fields = readback_fields();
    fields["x0"] = "$&rbd_x0,$&rbm_x0";
    const ArcResults results = read(nominal_lines() + readback_line(fields) + row_line(good_row(0, false, 0.0005)) +
                                    row_line(good_row(1, false, 0.01)) + complete);
    expect_refused(results.rows.at(0), "device x0");
}

TEST(SpiceResults, MissingPointReadBackRefused) {
    const ArcResults results = read(nominal_lines() + row_line(good_row(0, false, 0.0005)) +
                                    row_line(good_row(1, false, 0.01)) + complete);
    expect_refused(results.rows.at(0), "no device read-back for design point 0");
    expect_refused(results.rows.at(1), "no device read-back for design point 0");
}

TEST(SpiceResults, SettleJustInsideAccepted) {
    // 0.5% of 1.8 V is 9 mV
    EXPECT_TRUE(second_with("vs0", "1.7911").ok);
    EXPECT_TRUE(second_with("vs1", "0.0089").ok);
    EXPECT_TRUE(second_with("vs2", "1.7911").ok);
}

TEST(SpiceResults, SettleJustOutsideRefused) {
    expect_refused(second_with("vs0", "1.7909"), "not settled");
    expect_refused(second_with("vs1", "0.0091"), "not settled");
    expect_refused(second_with("vs1", "-0.0091"), "not settled");
    expect_refused(second_with("vs2", "1.7909"), "not settled");
}

TEST(SpiceResults, SettleOnPositiveBench) {
    auto fields = good_row(1, true, 0.01);
    fields["vs1"] = "1.7909";
    expect_refused(read(two_passes(true, fields), true).rows.at(1), "not settled");
    fields["vs1"] = "1.7911";
    EXPECT_TRUE(read(two_passes(true, fields), true).rows.at(1).ok);
}

TEST(SpiceResults, FailedMeasureRefusedWithMessage) {
    const std::string message = "Error: measure  to2  :  out of interval";
    const ArcRow row = second_with("to2", "", message + "\n");
    expect_refused(row, "measure to2 failed");
    ASSERT_EQ(row.messages.size(), 1u);
    EXPECT_EQ(row.messages[0], message);
    EXPECT_EQ(row.fall_delay_s, 0.0);
    EXPECT_EQ(row.rise_delay_s, 0.0);
}

TEST(SpiceResults, UnexpandedMeasureRefused) {
    expect_refused(second_with("hi1", "$&hi1"), "measure hi1 failed");
    expect_refused(second_without("dl2"), "measure dl2 failed");
}

TEST(SpiceResults, ZeroTriggerRefused) {
    expect_refused(second_with("ti1", "0"), "measure ti1 gave a time of 0");
}

TEST(SpiceResults, ZeroTargetRefused) {
    expect_refused(second_with("to2", "0"), "measure to2 gave a time of 0");
}

TEST(SpiceResults, MessagesStayWithTheirRow) {
    auto second = good_row(1, false, 0.01);
    second["to1"] = "";
    const std::string text = nominal_lines() + readback_line(readback_fields()) + "Warning: first pass note\n" +
                             row_line(good_row(0, false, 0.0005)) + "doAnalyses: TRAN:  Timestep too small\n" +
                             "run simulation(s) aborted\n" + row_line(second) + complete;
    const ArcResults results = read(text);
    ASSERT_EQ(results.rows.size(), 2u);
    EXPECT_TRUE(results.rows[0].ok);
    EXPECT_EQ(results.rows[0].messages, std::vector<std::string>{"Warning: first pass note"});
    EXPECT_FALSE(results.rows[1].ok);
    EXPECT_EQ(results.rows[1].messages,
              (std::vector<std::string>{"doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted"}));
    EXPECT_EQ(results.failed(), 1);
}

TEST(SpiceResults, AbortedLastPassReadAsFailedRow) {
    // ngspice 45 output of an aborted last pass, whose errors come ahead of its row
    auto last = good_row(1, false, 0.01);
    for (const char* key : {"np", "tend", "vs0", "vs1", "vs2"}) last[key] = "";
    for (const char* key : {"ti1", "to1", "ti2", "to2", "lo1", "hi1", "lo2", "hi2", "dl1", "dl2", "tr1", "tr2"})
        last[key] = "0";
    const std::string messages = "Error: Transient op failed, timestep too small\n"
                                 "No. of Data Rows : 0\n"
                                 "tran simulation(s) aborted\n"
                                 "Error: RHS \"length(time)\" invalid\n"
                                 "Error: &np: no such variable.\n";
    const ArcResults results = read(two_passes(false, last, messages) + "ngspice-45 done\n");
    ASSERT_EQ(results.rows.size(), 2u);
    EXPECT_EQ(results.failed(), 1);
    EXPECT_TRUE(results.rows[0].ok) << results.rows[0].failure;
    EXPECT_TRUE(results.rows[0].messages.empty());
    const ArcRow& row = results.rows[1];
    expect_refused(row, "transient incomplete");
    EXPECT_EQ(row.messages, (std::vector<std::string>{"Error: Transient op failed, timestep too small",
                                                      "tran simulation(s) aborted",
                                                      "Error: RHS \"length(time)\" invalid",
                                                      "Error: &np: no such variable."}));
}

// ============================================================================
// files that are refused whole
// ============================================================================

TEST(SpiceResults, MissingCompletionThrows) {
    std::string text = two_passes(false, good_row(1, false, 0.01));
    text.erase(text.find("approxeffort-complete"));
    expect_throw_with([&] { read(text); }, "truncated");
    expect_throw_with([&] { read(text); }, "rerun");
}

TEST(SpiceResults, WrongCompletionCountThrows) {
    std::string text = two_passes(false, good_row(1, false, 0.01));
    text.replace(text.find("passes=2"), 8, "passes=3");
    expect_throw_with([&] { read(text); }, "completion line");
}

TEST(SpiceResults, MissingPassThrows) {
    const std::string text =
        nominal_lines() + readback_line(readback_fields()) + row_line(good_row(0, false, 0.0005)) + complete;
    expect_throw_with([&] { read(text); }, "1 passes, bench has 2");
}

TEST(SpiceResults, SwappedPassesThrow) {
    const std::string text = nominal_lines() + readback_line(readback_fields()) + row_line(good_row(1, false, 0.01)) +
                             row_line(good_row(0, false, 0.0005)) + complete;
    expect_throw_with([&] { read(text); }, "out of order");
}

TEST(SpiceResults, RowWithWrongLoadThrows) {
    const std::string text = nominal_lines() + readback_line(readback_fields()) +
                             row_line(good_row(0, false, 0.0005)) + row_line(good_row(1, false, 0.02)) + complete;
    expect_throw_with([&] { read(text); }, "out of order");
}

TEST(SpiceResults, ExtraPassThrows) {
    auto third = good_row(2, false, 0.01);
    const std::string text = nominal_lines() + readback_line(readback_fields()) +
                             row_line(good_row(0, false, 0.0005)) + row_line(good_row(1, false, 0.01)) +
                             row_line(third) + complete;
    expect_throw_with([&] { read(text); }, "out of order");
}

TEST(SpiceResults, GarbledRowThrows) {
    auto second = good_row(1, false, 0.01);
    second["pass"] = "one";
    expect_throw_with([&] { read(two_passes(false, second)); }, "garbled pass line");
    second = good_row(1, false, 0.01);
    second.erase("load_pf");
    expect_throw_with([&] { read(two_passes(false, second)); }, "garbled pass line");
}

TEST(SpiceResults, UnsetNominalMobilityAccepted) {
    const std::string text = nominal_lines("0") + readback_line(readback_fields()) +
                             row_line(good_row(0, false, 0.0005)) + row_line(good_row(1, false, 0.01)) + complete;
    EXPECT_EQ(read(text).failed(), 0);
}

TEST(SpiceResults, UnitNominalMobilityAccepted) {
    const std::string text = nominal_lines("1") + readback_line(readback_fields()) +
                             row_line(good_row(0, false, 0.0005)) + row_line(good_row(1, false, 0.01)) + complete;
    EXPECT_EQ(read(text).failed(), 0);
}

TEST(SpiceResults, OtherNominalMobilityThrows) {
    const std::string text = nominal_lines("0.5") + readback_line(readback_fields()) +
                             row_line(good_row(0, false, 0.0005)) + row_line(good_row(1, false, 0.01)) + complete;
    expect_throw_with([&] { read(text); }, "nominal mulu0");
}

TEST(SpiceResults, MissingNominalThrows) {
    const std::string text = "NOM x0 n delvto=0 mulu0=0\n" + readback_line(readback_fields()) +
                             row_line(good_row(0, false, 0.0005)) + row_line(good_row(1, false, 0.01)) + complete;
    expect_throw_with([&] { read(text); }, "no nominal value for device X1");
}

TEST(SpiceResults, GarbledNominalThrows) {
    const std::string text = "NOM x0 n delvto=$&nom_x0 mulu0=0\nNOM x1 p delvto=-0.014 mulu0=0\n" +
                             readback_line(readback_fields()) + row_line(good_row(0, false, 0.0005)) +
                             row_line(good_row(1, false, 0.01)) + complete;
    expect_throw_with([&] { read(text); }, "nominal value unreadable");
}

TEST(SpiceResults, GarbledReadBackPointThrows) {
    std::string line = readback_line(readback_fields());
    line.replace(line.find("point=0"), 7, "point=?");
    const std::string text = nominal_lines() + line + row_line(good_row(0, false, 0.0005)) +
                             row_line(good_row(1, false, 0.01)) + complete;
    expect_throw_with([&] { read(text); }, "garbled read-back line");
}

TEST(SpiceResults, MissingFileThrows) {
    expect_throw_with(
        [] { read_arc_results_file("no/such/results.txt", inverter(), bench(false), factors(), Conditions{}); },
        "cannot read results file");
}

// ============================================================================
// decks of several blocks
// ============================================================================

namespace {

// A settled pass at any place of the deck, on the negative bench.
std::map<std::string, std::string> pass_row(int pass, int point, double slew_ns, double load_pf) {
    auto fields = good_row(pass, false, load_pf);
    const PassWindow window = pass_window(slew_ns, load_pf, Conditions{});
    fields["point"] = std::to_string(point);
    fields["slew_ns"] = number(slew_ns);
    fields["tstop1"] = fields["tend1"] = number(window.first_stop());
    fields["tstop"] = fields["tend"] = number(window.second_stop());
    fields["rb_rise"] = fields["rb_fall"] = number(window.ramp_s);
    return fields;
}

// The two-load bench, then a block at the nominal point over two slews and one load.
std::vector<ArcBench> two_blocks() {
    ArcBench second = bench(false);
    second.points = {FactorPoint{{0, 0, 0, 0}}};
    second.slews_ns = {0.1, 0.3};
    second.loads_pf = {0.002};
    return {bench(false), second};
}

// both devices at their nominal values
std::map<std::string, std::string> nominal_readback() {
    return {{"x0", "0,1"}, {"x1", number(pfet_nominal) + ",1"}};
}

std::vector<std::map<std::string, std::string>> block_rows() {
    return {pass_row(0, 0, 0.03, 0.0005), pass_row(1, 0, 0.03, 0.01), pass_row(2, 1, 0.1, 0.002),
            pass_row(3, 1, 0.3, 0.002)};
}

std::string block_text(const std::vector<std::map<std::string, std::string>>& rows, int passes = 4,
                       const std::map<std::string, std::string>& second_readback = nominal_readback()) {
    std::string text = nominal_lines() + readback_line(readback_fields(), 0);
    for (std::size_t r = 0; r < rows.size(); ++r) {
        if (r == 2) text += readback_line(second_readback, 1);
        text += row_line(rows[r]);
    }
    return text + "approxeffort-complete passes=" + std::to_string(passes) + "\n";
}

ArcResults read_blocks(const std::string& text, const std::vector<ArcBench>& blocks = two_blocks()) {
    std::istringstream in(text);
    return read_arc_results(in, "case.txt", inverter(), blocks, factors(), Conditions{});
}

}  // namespace

TEST(SpiceResults, RowsCarryTheirBlockAndPoint) {
    const ArcResults results = read_blocks(block_text(block_rows()));
    ASSERT_EQ(results.rows.size(), 4u);
    EXPECT_EQ(results.failed(), 0);
    const std::array<double, 4> slow_n{1, -1, 1, -1};
    const std::array<double, 4> nominal{0, 0, 0, 0};
    const std::vector<std::size_t> blocks = {0, 0, 1, 1};
    const std::vector<int> points = {0, 0, 1, 1};
    const std::vector<double> slews = {0.03, 0.03, 0.1, 0.3};
    const std::vector<double> loads = {0.0005, 0.01, 0.002, 0.002};
    for (std::size_t r = 0; r < 4; ++r) {
        const ArcRow& row = results.rows[r];
        EXPECT_TRUE(row.ok) << r << ": " << row.failure;
        EXPECT_EQ(row.pass, static_cast<int>(r));
        EXPECT_EQ(row.block, blocks[r]) << r;
        EXPECT_EQ(row.point, points[r]) << r;
        EXPECT_EQ(row.coded, r < 2 ? slow_n : nominal) << r;
        EXPECT_DOUBLE_EQ(row.slew_ns, slews[r]) << r;
        EXPECT_DOUBLE_EQ(row.load_pf, loads[r]) << r;
    }
}

// The deck prints ten digits, so a row a part in 1e10 off takes the bench's value.
TEST(SpiceResults, RowTakesTheBenchPlace) {
    auto rows = block_rows();
    rows[3]["slew_ns"] = "0.3000000001";
    rows[3]["load_pf"] = "0.002000000001";
    const ArcRow row = read_blocks(block_text(rows)).rows.at(3);
    EXPECT_TRUE(row.ok) << row.failure;
    EXPECT_EQ(row.slew_ns, 0.3);
    EXPECT_EQ(row.load_pf, 0.002);

    rows[3]["slew_ns"] = "0.3000000004";
    expect_throw_with([&] { read_blocks(block_text(rows)); }, "out of order");
}

// Each block's point is held to its own read-back.
TEST(SpiceResults, ReadBackOfEachBlockPoint) {
    const ArcResults other = read_blocks(block_text(block_rows(), 4, readback_fields()));
    EXPECT_TRUE(other.rows.at(0).ok) << other.rows.at(0).failure;
    EXPECT_TRUE(other.rows.at(1).ok) << other.rows.at(1).failure;
    expect_refused(other.rows.at(2), "device x0");
    expect_refused(other.rows.at(3), "device x0");

    std::string text = block_text(block_rows());
    const std::string second = readback_line(nominal_readback(), 1);
    text.erase(text.find(second), second.size());
    const ArcResults missing = read_blocks(text);
    EXPECT_TRUE(missing.rows.at(1).ok) << missing.rows.at(1).failure;
    expect_refused(missing.rows.at(2), "no device read-back for design point 1");
}

TEST(SpiceResults, PassOutOfOrderAcrossBlocksThrows) {
    // points numbered again from 0 in the second block
    auto restarted = block_rows();
    restarted[2]["point"] = "0";
    restarted[3]["point"] = "0";
    expect_throw_with([&] { read_blocks(block_text(restarted)); }, "out of order");

    // passes numbered again from 0 in the second block
    auto renumbered = block_rows();
    renumbered[2]["pass"] = "0";
    renumbered[3]["pass"] = "1";
    expect_throw_with([&] { read_blocks(block_text(renumbered)); }, "out of order");

    // the last pass of the first block after the first of the second
    auto swapped = block_rows();
    std::swap(swapped[1], swapped[2]);
    expect_throw_with([&] { read_blocks(block_text(swapped)); }, "out of order");

    // the second block's first pass at the first block's place
    auto first_place = block_rows();
    first_place[2] = pass_row(2, 1, 0.03, 0.01);
    expect_throw_with([&] { read_blocks(block_text(first_place)); }, "out of order");

    // the blocks in the other order
    const std::vector<ArcBench> blocks = two_blocks();
    expect_throw_with([&] { read_blocks(block_text(block_rows()), {blocks[1], blocks[0]}); }, "out of order");
}

TEST(SpiceResults, TotalOtherThanTheBlocksThrows) {
    // the first block's count alone, and one pass more
    expect_throw_with([] { read_blocks(block_text(block_rows(), 2)); }, "bench has 4 passes");
    expect_throw_with([] { read_blocks(block_text(block_rows(), 5)); }, "bench has 4 passes");

    auto short_rows = block_rows();
    short_rows.pop_back();
    expect_throw_with([&] { read_blocks(block_text(short_rows)); }, "3 passes, bench has 4");

    // a fifth pass is past the last place of the blocks
    auto long_rows = block_rows();
    long_rows.push_back(pass_row(4, 1, 0.3, 0.002));
    expect_throw_with([&] { read_blocks(block_text(long_rows, 5)); }, "out of order");
    expect_throw_with([] { read_blocks(block_text(block_rows()), {two_blocks()[0]}); }, "out of order");
}

TEST(SpiceResults, NoBlocksThrows) {
    expect_throw_with([] { read_blocks(block_text(block_rows()), {}); }, "no blocks");
    expect_throw_with(
        [] { read_arc_results_file("no/such/results.txt", inverter(), two_blocks(), factors(), Conditions{}); },
        "cannot read results file");
}

TEST(SpiceResults, SingleBenchReadsAsTheListOfOne) {
    const std::string text = two_passes(false, good_row(1, false, 0.01, 40e-12, 25e-12));
    std::istringstream in(text);
    const ArcResults list = read_arc_results(in, "case.txt", inverter(), std::vector<ArcBench>{bench(false)}, factors(),
                                             Conditions{});
    const ArcResults single = read(text);
    ASSERT_EQ(list.rows.size(), single.rows.size());
    for (std::size_t r = 0; r < list.rows.size(); ++r) {
        EXPECT_EQ(list.rows[r].ok, single.rows[r].ok);
        EXPECT_EQ(list.rows[r].block, 0u);
        EXPECT_EQ(single.rows[r].block, 0u);
        EXPECT_EQ(list.rows[r].coded, bench(false).points[0].coded);
        EXPECT_EQ(list.rows[r].point, single.rows[r].point);
        EXPECT_EQ(list.rows[r].fall_delay_s, single.rows[r].fall_delay_s);
        EXPECT_EQ(list.rows[r].rise_delay_s, single.rows[r].rise_delay_s);
    }
}

// The deck writer refuses blocks of two groups or states, and so does the reader.
TEST(SpiceResults, BlocksOfAnotherGroupOrStateThrow) {
    std::vector<ArcBench> sense = two_blocks();
    sense[1].positive = !sense[1].positive;
    expect_throw_with([&] { read_blocks(block_text(block_rows()), sense); }, "more than one group or state");

    std::vector<ArcBench> label = two_blocks();
    label[1].label = label[1].label + " other";
    expect_throw_with([&] { read_blocks(block_text(block_rows()), label); }, "more than one group or state");

    std::vector<ArcBench> side = two_blocks();
    side[1].side["B"] = true;
    expect_throw_with([&] { read_blocks(block_text(block_rows()), side); }, "more than one group or state");
}
