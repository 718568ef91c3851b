// ============================================================================
// test_spice_deck.cpp : arc deck writing, device settings, templates
// ============================================================================
#include "test_deck_context.hpp"
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/kit.hpp"
#include "cell/netlist.hpp"
#include "spice/arc_deck.hpp"
#include "spice/cache.hpp"

using namespace approxeffort;

namespace {

FactorTable factors() {
    FactorTable table;
    table.vth_n = 0.7;
    table.vth_p = -0.9;
    table.range = 0.1;
    return table;
}

FactorPoint coded(double x1, double x2, double x3, double x4) { return FactorPoint{{x1, x2, x3, x4}}; }

std::size_t count(const std::string& text, const std::string& part) {
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size())) ++found;
    return found;
}

std::string lower_name(const Device& device) {
    std::string name = device.name;
    for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return name;
}

std::string kit_netlist() {
    const char* root = std::getenv("PDK_ROOT");
    return kit_paths(require_pdk_root(root), "sky130_fd_sc_hd").netlist;
}

Subcircuit a21oi_1() {
    const std::string netlist = kit_netlist();
    if (!std::filesystem::exists(netlist)) throw std::runtime_error("kit netlist missing: " + netlist);
    return read_subcircuit(netlist, "sky130_fd_sc_hd__a21oi_1");
}

// A1 to Y with A2 high and B1 low, two points, two slews, two loads
ArcBench a1_bench() {
    ArcBench bench;
    bench.cell = "sky130_fd_sc_hd__a21oi_1";
    bench.label = "a1->y";
    bench.related_pin = "A1";
    bench.output = "Y";
    bench.positive = false;
    bench.side = {{"A2", true}, {"B1", false}};
    bench.points = {coded(1, 1, 1, 1), coded(-1, -1, -1, -1)};
    bench.slews_ns = {0.01, 0.5};
    bench.loads_pf = {0.0005, 0.1};
    return bench;
}

std::string arc_template() { return read_text(std::string(PROJECT_ROOT) + "/decks/arc.sp"); }

}  // namespace

// ============================================================================
// device settings
// ============================================================================

TEST(SpiceDeck, NfetThresholdFollowsX1) {
    const DeviceSetting slow = device_setting(factors(), coded(1, 0, 0, 0), Polarity::n);
    const DeviceSetting fast = device_setting(factors(), coded(-1, 0, 0, 0), Polarity::n);
    EXPECT_NEAR(slow.delvto_shift, 0.07, 1e-12);
    EXPECT_NEAR(fast.delvto_shift, -0.07, 1e-12);
    EXPECT_DOUBLE_EQ(slow.mulu0, 1.0);
    EXPECT_DOUBLE_EQ(fast.mulu0, 1.0);
}

TEST(SpiceDeck, PfetThresholdFollowsX2) {
    const DeviceSetting slow = device_setting(factors(), coded(0, 1, 0, 0), Polarity::p);
    const DeviceSetting fast = device_setting(factors(), coded(0, -1, 0, 0), Polarity::p);
    EXPECT_NEAR(slow.delvto_shift, -0.09, 1e-12);
    EXPECT_NEAR(fast.delvto_shift, 0.09, 1e-12);
    EXPECT_DOUBLE_EQ(slow.mulu0, 1.0);
    EXPECT_DOUBLE_EQ(fast.mulu0, 1.0);
}

TEST(SpiceDeck, NfetMobilityFollowsX3) {
    EXPECT_NEAR(device_setting(factors(), coded(0, 0, 1, 0), Polarity::n).mulu0, 0.9, 1e-12);
    EXPECT_NEAR(device_setting(factors(), coded(0, 0, -1, 0), Polarity::n).mulu0, 1.1, 1e-12);
    EXPECT_DOUBLE_EQ(device_setting(factors(), coded(0, 0, 1, 0), Polarity::n).delvto_shift, 0.0);
}

TEST(SpiceDeck, PfetMobilityFollowsX4) {
    EXPECT_NEAR(device_setting(factors(), coded(0, 0, 0, 1), Polarity::p).mulu0, 0.9, 1e-12);
    EXPECT_NEAR(device_setting(factors(), coded(0, 0, 0, -1), Polarity::p).mulu0, 1.1, 1e-12);
    EXPECT_DOUBLE_EQ(device_setting(factors(), coded(0, 0, 0, 1), Polarity::p).delvto_shift, 0.0);
}

TEST(SpiceDeck, EachPolarityIgnoresTheOtherFactors) {
    // A swapped mapping would move the nfet on x2 or x4, or the pfet on x1 or x3.
    const DeviceSetting n = device_setting(factors(), coded(0, 1, 0, 1), Polarity::n);
    EXPECT_DOUBLE_EQ(n.delvto_shift, 0.0);
    EXPECT_DOUBLE_EQ(n.mulu0, 1.0);
    const DeviceSetting p = device_setting(factors(), coded(1, 0, 1, 0), Polarity::p);
    EXPECT_DOUBLE_EQ(p.delvto_shift, 0.0);
    EXPECT_DOUBLE_EQ(p.mulu0, 1.0);
}

TEST(SpiceDeck, ShiftScalesWithOwnThresholdAndRange) {
    FactorTable table = factors();
    table.range = 0.05;
    EXPECT_NEAR(device_setting(table, coded(0.5, 0.5, 0, 0), Polarity::n).delvto_shift, 0.5 * 0.05 * 0.7, 1e-12);
    EXPECT_NEAR(device_setting(table, coded(0.5, 0.5, 0, 0), Polarity::p).delvto_shift, -0.5 * 0.05 * 0.9, 1e-12);
}

TEST(SpiceDeck, ZeroNfetThresholdThrows) {
    FactorTable table = factors();
    table.vth_n = 0.0;
    expect_throw_with([&] { device_setting(table, coded(1, 0, 0, 0), Polarity::n); }, "Vth");
}

TEST(SpiceDeck, ZeroPfetThresholdThrows) {
    FactorTable table = factors();
    table.vth_p = 0.0;
    expect_throw_with([&] { device_setting(table, coded(0, 1, 0, 0), Polarity::p); }, "Vth");
}

TEST(SpiceDeck, PositivePfetThresholdThrows) {
    FactorTable table = factors();
    table.vth_p = 0.9;
    EXPECT_THROW(device_setting(table, coded(0, 1, 0, 0), Polarity::p), std::runtime_error);
}

// ============================================================================
// device paths
// ============================================================================

TEST(SpiceDeck, DevicePathIsLowerCase) {
    Device device;
    device.name = "X0";
    device.model = "sky130_fd_pr__nfet_01v8";
    EXPECT_EQ(device_path(device), "@m.xdut.x0.msky130_fd_pr__nfet_01v8");
}

TEST(SpiceDeck, DevicePathLowersTheModel) {
    Device device;
    device.name = "X12";
    device.model = "SKY130_FD_PR__PFET_01V8_HVT";
    device.polarity = Polarity::p;
    EXPECT_EQ(device_path(device), "@m.xdut.x12.msky130_fd_pr__pfet_01v8_hvt");
}

// ============================================================================
// arc deck of a21oi_1
// ============================================================================

TEST(SpiceDeck, OneAlterBlockPerPointAndDevice) {
    const Subcircuit cell = a21oi_1();
    ASSERT_EQ(cell.devices.size(), 6u);
    const ArcBench bench = a1_bench();
    const std::string deck = write_arc_deck(arc_template(), cell, bench, factors(), test_deck_context(), Conditions{});
    for (const Device& device : cell.devices) {
        const std::string path = device_path(device);
        EXPECT_EQ(count(deck, "alter " + path + "[delvto] = "), bench.points.size()) << path;
        EXPECT_EQ(count(deck, "alter " + path + "[mulu0] = "), bench.points.size()) << path;
        EXPECT_EQ(count(deck, "let nom_" + lower_name(device) + " = " + path + "[delvto]\n"), 1u) << path;
    }
    EXPECT_EQ(count(deck, "echo \"RB point="), bench.points.size());
    EXPECT_EQ(count(deck, "echo \"NOM "), cell.devices.size());
}

TEST(SpiceDeck, AlterLinesCarryLiteralNumbers) {
    const std::string deck = write_arc_deck(arc_template(), a21oi_1(), a1_bench(), factors(), test_deck_context(), Conditions{});
    // X0 is an nfet and X1 a pfet of the kit's a21oi_1.
    EXPECT_NE(deck.find("alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] = nom_x0 + 0.07\n"), std::string::npos);
    EXPECT_NE(deck.find("alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[mulu0] = 0.9\n"), std::string::npos);
    EXPECT_NE(deck.find("alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = nom_x1 + -0.09\n"),
              std::string::npos);
    EXPECT_NE(deck.find("alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[mulu0] = 1.1\n"), std::string::npos);
    EXPECT_NE(deck.find("alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] = nom_x0 + -0.07\n"), std::string::npos);
    EXPECT_NE(deck.find("alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = nom_x1 + 0.09\n"),
              std::string::npos);
    EXPECT_NE(deck.find("alter @cload[capacitance] = 1e-13\n"), std::string::npos);
    EXPECT_EQ(deck.find("compose"), std::string::npos);
}

TEST(SpiceDeck, ConditionsAndProvenanceInDeck) {
    const std::string deck = write_arc_deck(arc_template(), a21oi_1(), a1_bench(), factors(), test_deck_context(), Conditions{});
    EXPECT_NE(deck.find("\n.temp 25\n"), std::string::npos);
    EXPECT_NE(deck.find("num_threads=1"), std::string::npos);
    EXPECT_NE(deck.find(".lib \"models/combined.lib.spice\" tt\n"), std::string::npos);
    EXPECT_NE(deck.find(".include \"cells/cells.spice\"\n"), std::string::npos);
    EXPECT_NE(deck.find("ngspice-45"), std::string::npos);
    EXPECT_NE(deck.find("0123abcd"), std::string::npos);
    EXPECT_EQ(deck.find("{{"), std::string::npos);
}

TEST(SpiceDeck, EveryInputDriven) {
    const std::string deck = write_arc_deck(arc_template(), a21oi_1(), a1_bench(), factors(), test_deck_context(), Conditions{});
    EXPECT_NE(deck.find("\nvin a1 0 pwl("), std::string::npos);
    EXPECT_NE(deck.find("\nvside_a2 a2 0 1.8\n"), std::string::npos);
    EXPECT_NE(deck.find("\nvside_b1 b1 0 0\n"), std::string::npos);
    EXPECT_NE(deck.find("\nvpwr vpwr 0 1.8\n"), std::string::npos);
    EXPECT_NE(deck.find("\nvpb vpb 0 1.8\n"), std::string::npos);
    EXPECT_NE(deck.find("\nvgnd vgnd 0 0\n"), std::string::npos);
    EXPECT_NE(deck.find("\nvnb vnb 0 0\n"), std::string::npos);
    EXPECT_NE(deck.find("\nxdut a1 a2 b1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a21oi_1\n"), std::string::npos);
    EXPECT_NE(deck.find("\ncload y 0 "), std::string::npos);
}

TEST(SpiceDeck, UndrivenSideInputThrows) {
    ArcBench bench = a1_bench();
    bench.side.erase("B1");
    expect_throw_with([&] { write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{}); },
                      "B1");
}

TEST(SpiceDeck, SideInputNotOnCellThrows) {
    ArcBench bench = a1_bench();
    bench.side["C1"] = true;
    expect_throw_with([&] { write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{}); },
                      "C1");
}

TEST(SpiceDeck, CompletionLineCountsEveryPass) {
    const ArcBench bench = a1_bench();
    const std::string deck = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    EXPECT_NE(deck.find("echo \"approxeffort-complete passes=8\"\nquit\n"), std::string::npos);
    EXPECT_EQ(count(deck, "\ntran "), 16u);
    EXPECT_EQ(count(deck, "echo \"EDGE pass="), 8u);
    EXPECT_EQ(count(deck, "echo \"ROW pass="), 8u);
    EXPECT_NE(deck.find("echo \"EDGE pass=7 point=1 slew_ns=0.5 load_pf=0.1 "), std::string::npos);
    EXPECT_NE(deck.find("echo \"ROW pass=7 point=1 slew_ns=0.5 load_pf=0.1 "), std::string::npos);
}

TEST(SpiceDeck, PositiveBenchSwapsTheRails) {
    ArcBench bench = a1_bench();
    const std::string negative = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    EXPECT_NE(negative.find(" first_rail=0 second_rail=1.8 "), std::string::npos);
    bench.positive = true;
    const std::string positive = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    EXPECT_NE(positive.find(" first_rail=1.8 second_rail=0 "), std::string::npos);
}

TEST(SpiceDeck, EmptyBenchThrows) {
    const Subcircuit cell = a21oi_1();
    ArcBench no_points = a1_bench();
    no_points.points.clear();
    ArcBench no_slews = a1_bench();
    no_slews.slews_ns.clear();
    ArcBench no_loads = a1_bench();
    no_loads.loads_pf.clear();
    for (const ArcBench& bench : {no_points, no_slews, no_loads})
        expect_throw_with([&] { write_arc_deck(arc_template(), cell, bench, factors(), test_deck_context(), Conditions{}); },
                          "no points, slews or loads");
}

// ============================================================================
// templates
// ============================================================================

TEST(SpiceDeck, TemplateFillsEveryOccurrence) {
    EXPECT_EQ(fill_template("{{A}} and {{B}} then {{A}}", {{"A", "x"}, {"B", "{y}"}}), "x and {y} then x");
}

TEST(SpiceDeck, UnfilledKeyThrows) {
    expect_throw_with([] { fill_template("{{A}} {{B}}", {{"A", "1"}}); }, "{{B}}");
}

TEST(SpiceDeck, KeyMissingFromTemplateThrows) {
    expect_throw_with([] { fill_template("{{A}}", {{"A", "1"}, {"C", "2"}}); }, "{{C}}");
}

TEST(SpiceDeck, NonFiniteNumberThrows) {
    EXPECT_EQ(format_number(1e-13), "1e-13");
    EXPECT_EQ(format_number(0.030571175), "0.030571175");
    EXPECT_THROW(format_number(std::nan("")), std::runtime_error);
    EXPECT_THROW(format_number(std::numeric_limits<double>::infinity()), std::runtime_error);
}

// ============================================================================
// pass window
// ============================================================================

TEST(SpiceDeck, WindowOfSlowSlewAndLoad) {
    // 0.6 ns between 20% and 80% is a 1 ns ramp; 0.01 pF settles over 300 ps + 1 ns.
    const PassWindow window = pass_window(0.6, 0.01, Conditions{});
    EXPECT_NEAR(window.lead_s, 20e-12, 1e-20);
    EXPECT_NEAR(window.ramp_s, 1e-9, 1e-20);
    EXPECT_NEAR(window.settle_first_s, 1.3e-9, 1e-20);
    EXPECT_NEAR(window.settle_second_s, 1.3e-9, 1e-20);
    EXPECT_NEAR(window.max_step_s, 10e-12, 1e-20);
    EXPECT_NEAR(window.rise_start(), 0.02e-9, 1e-20);
    EXPECT_NEAR(window.rise_end(), 1.02e-9, 1e-20);
    EXPECT_NEAR(window.fall_start(), 2.32e-9, 1e-20);
    EXPECT_NEAR(window.fall_end(), 3.32e-9, 1e-20);
    EXPECT_NEAR(window.stop(), 4.62e-9, 1e-20);
    EXPECT_NEAR(window.edge_start(), 0.02e-9, 1e-20);
    EXPECT_NEAR(window.edge_end(), 1.02e-9, 1e-20);
    EXPECT_NEAR(window.first_stop(), 2.32e-9, 1e-20);
    EXPECT_NEAR(window.second_stop(), 2.32e-9, 1e-20);
}

// Each edge starts from its own DC state: the rising input from 0, the
// falling input from the supply.
TEST(SpiceDeck, EachEdgeRunsFromItsDcState) {
    ArcBench bench = a1_bench();
    bench.points = {coded(0, 0, 0, 0)};
    bench.slews_ns = {0.6};
    bench.loads_pf = {0.01};
    const std::string deck = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    EXPECT_NE(deck.find("alter vin pwl = [ 0 0 2e-11 0 1.02e-09 1.8 2.32e-09 1.8 ]\n"), std::string::npos);
    EXPECT_NE(deck.find("alter vin pwl = [ 0 1.8 2e-11 1.8 1.02e-09 0 2.32e-09 0 ]\n"), std::string::npos);
    EXPECT_EQ(count(deck, "\ntran 1e-11 2.32e-09\n"), 2u);
    EXPECT_NE(deck.find("meas tran vs1 find v(y) at=2.31e-09\n"), std::string::npos);
    EXPECT_NE(deck.find("meas tran vs2 find v(y) at=2.31e-09\n"), std::string::npos);
    EXPECT_NE(deck.find("meas tran to2 when v(y)=0.9 cross=1\n"), std::string::npos);
    // the row follows the edge line of its own pass, with plots destroyed between
    const auto edge = deck.find("echo \"EDGE pass=0 ");
    const auto row = deck.find("echo \"ROW pass=0 ");
    ASSERT_NE(edge, std::string::npos);
    ASSERT_NE(row, std::string::npos);
    EXPECT_LT(edge, row);
    EXPECT_NE(deck.find("destroy all\n", edge), std::string::npos);
    EXPECT_LT(deck.find("destroy all\n", edge), deck.find("\ntran ", edge));
}

TEST(SpiceDeck, MaxStepTightenedFromQuarterNanosecond) {
    EXPECT_NEAR(pass_window(0.2499, 0.01, Conditions{}).max_step_s, 50e-12, 1e-20);
    EXPECT_NEAR(pass_window(0.25, 0.01, Conditions{}).max_step_s, 10e-12, 1e-20);
    EXPECT_NEAR(pass_window(1.5, 0.01, Conditions{}).max_step_s, 10e-12, 1e-20);
}

TEST(SpiceDeck, WindowRampFollowsSlewThresholds) {
    Conditions conditions;
    conditions.slew_lower = 0.1;
    conditions.slew_upper = 0.9;
    EXPECT_NEAR(pass_window(0.6, 0.01, conditions).ramp_s, 0.75e-9, 1e-20);
}

TEST(SpiceDeck, WindowNeedsPositiveSlewAndLoad) {
    EXPECT_THROW(pass_window(0.0, 0.01, Conditions{}), std::runtime_error);
    EXPECT_THROW(pass_window(0.6, 0.0, Conditions{}), std::runtime_error);
    EXPECT_THROW(pass_window(-0.6, 0.01, Conditions{}), std::runtime_error);
    EXPECT_NO_THROW(pass_window(1e-6, 1e-6, Conditions{}));
}

// ============================================================================
// windowed passes
// ============================================================================

namespace {

// 2 x 3 tables over (0.1, 1.0 ns) and (0.01, 0.02, 0.04 pF) whose entries all
// differ; values in ns.
Table2 edge_table(double base) {
    Table2 table;
    table.grid = {{0.1, 1.0}, {0.01, 0.02, 0.04}};
    table.values = {{base + 0.01, base + 0.02, base + 0.05}, {base + 0.30, base + 0.33, base + 0.41}};
    return table;
}

EdgeTimes edge_times() {
    return {edge_table(0.10), edge_table(0.02), edge_table(0.20), edge_table(0.04)};
}

// settle after a ramp by hand: twice the edge past the ramp's end, six
// transitions at the smallest slew, 100 ps
double by_hand(double end_ns, double transition_ns, double ramp_s) {
    return std::max(2.0 * end_ns * 1e-9 - 0.5 * ramp_s, 0.0) + 6.0 * transition_ns * 1e-9 + 100e-12;
}

}  // namespace

TEST(SpiceDeck, WindowedOnAnIndexPoint) {
    // 0.1 ns slew is a 1/6 ns ramp; first edge ends 0.12 ns after mid-input.
    const PassWindow window = windowed_pass(0.1, 0.02, edge_times(), Conditions{});
    const double ramp = 0.1e-9 / 0.6;
    EXPECT_NEAR(window.ramp_s, ramp, 1e-20);
    EXPECT_NEAR(window.settle_first_s, by_hand(0.12, 0.04, ramp), 1e-20);
    EXPECT_NEAR(window.settle_second_s, by_hand(0.22, 0.06, ramp), 1e-20);
    EXPECT_NEAR(window.settle_first_s, 0.24e-9 - ramp / 2 + 6 * 0.04e-9 + 100e-12, 1e-20);
    EXPECT_DOUBLE_EQ(window_edge_scale, 2.0);
    EXPECT_DOUBLE_EQ(window_tail_scale, 6.0);
    EXPECT_DOUBLE_EQ(window_margin_s, 100e-12);
    EXPECT_NEAR(window.max_step_s, pass_window(0.1, 0.02, Conditions{}).max_step_s, 1e-20);
}

TEST(SpiceDeck, WindowedOffTheGridInBothAxes) {
    // slew 0.4 is a third of the way, load 0.015 halfway in the first interval
    const double ramp = 0.4e-9 / 0.6;
    const PassWindow window = windowed_pass(0.4, 0.015, edge_times(), Conditions{});
    auto bilinear = [](double base) {
        const double low = base + 0.015, high = base + 0.315;
        return low + (high - low) / 3.0;
    };
    // the tail takes the transition at the smallest slew, halfway in load
    EXPECT_NEAR(window.settle_first_s, by_hand(bilinear(0.10), 0.035, ramp), 1e-18);
    EXPECT_NEAR(window.settle_second_s, by_hand(bilinear(0.20), 0.055, ramp), 1e-18);

    // transitions at larger slews leave the window alone
    EdgeTimes slow_rows = edge_times();
    for (double& value : slow_rows.first_transition_ns.values[1]) value *= 3.0;
    EXPECT_NEAR(windowed_pass(0.4, 0.015, slow_rows, Conditions{}).settle_first_s, window.settle_first_s, 1e-20);
}

TEST(SpiceDeck, WindowedInTheLastInterval) {
    // slew 0.7 is two thirds of the way, load 0.03 halfway in the last interval
    const double ramp = 0.7e-9 / 0.6;
    auto bilinear = [](double base) {
        const double low = base + 0.035, high = base + 0.37;
        return low + (high - low) * 2.0 / 3.0;
    };
    const PassWindow window = windowed_pass(0.7, 0.03, edge_times(), Conditions{});
    EXPECT_NEAR(window.settle_first_s, by_hand(bilinear(0.10), 0.055, ramp), 1e-18);
    EXPECT_NEAR(window.settle_second_s, by_hand(bilinear(0.20), 0.075, ramp), 1e-18);
}

TEST(SpiceDeck, WindowedEdgeEndingBeforeItsRamp) {
    // A 1.0 ns slew is a 1.67 ns ramp. Twice the first edge (0.8 ns) ends
    // before the ramp does, so only its tail and the margin remain; twice the
    // second (1.0 ns) ends 0.167 ns after it.
    const double ramp = 1.0e-9 / 0.6;
    const PassWindow window = windowed_pass(1.0, 0.01, edge_times(), Conditions{});
    EXPECT_NEAR(window.settle_first_s, window_tail_scale * 0.03e-9 + window_margin_s, 1e-20);
    EXPECT_NEAR(window.settle_second_s, 1.0e-9 - ramp / 2 + window_tail_scale * 0.05e-9 + window_margin_s, 1e-20);
    EXPECT_NEAR(window.settle_second_s, by_hand(0.50, 0.05, ramp), 1e-20);
}

TEST(SpiceDeck, WindowedEdgesInBothOrders) {
    EdgeTimes swapped = edge_times();
    std::swap(swapped.first_end_ns, swapped.second_end_ns);
    std::swap(swapped.first_transition_ns, swapped.second_transition_ns);
    const PassWindow window = windowed_pass(0.1, 0.02, edge_times(), Conditions{});
    const PassWindow other = windowed_pass(0.1, 0.02, swapped, Conditions{});
    EXPECT_GT(window.settle_second_s, window.settle_first_s);
    EXPECT_NEAR(other.settle_first_s, window.settle_second_s, 1e-20);
    EXPECT_NEAR(other.settle_second_s, window.settle_first_s, 1e-20);
    EXPECT_NEAR(window.second_stop(), window.edge_end() + window.settle_second_s, 1e-20);
    EXPECT_NEAR(window.first_stop(), window.edge_end() + window.settle_first_s, 1e-20);
}

TEST(SpiceDeck, WindowedRefusesGarbledEdgeTimes) {
    EdgeTimes missing = edge_times();
    missing.second_end_ns.values[1][2] = std::nan("");
    EXPECT_THROW(windowed_pass(0.1, 0.02, missing, Conditions{}), std::exception);

    EdgeTimes flat = edge_times();
    flat.first_transition_ns.values[0][0] = 0.0;
    expect_throw_with([&] { windowed_pass(0.1, 0.02, flat, Conditions{}); }, "transition that is not positive");

    EdgeTimes other_grid = edge_times();
    other_grid.second_transition_ns.grid.loads_pf = {0.01, 0.02, 0.05};
    expect_throw_with([&] { windowed_pass(0.1, 0.02, other_grid, Conditions{}); }, "grid differs");

    EdgeTimes short_row = edge_times();
    short_row.first_end_ns.values[1].pop_back();
    EXPECT_THROW(windowed_pass(0.1, 0.02, short_row, Conditions{}), std::exception);
}

TEST(SpiceDeck, WindowedEdgeMayEndBeforeMidInput) {
    EdgeTimes early = edge_times();
    early.first_end_ns.values[0][0] = -0.02;
    const PassWindow window = windowed_pass(0.1, 0.01, early, Conditions{});
    EXPECT_NEAR(window.settle_first_s, window_tail_scale * 0.03e-9 + window_margin_s, 1e-20);
}

TEST(SpiceDeck, FixedSettleScaleStretchesBothTransients) {
    ArcBench bench = a1_bench();
    bench.points = {coded(0, 0, 0, 0)};
    bench.slews_ns = {0.6};
    bench.loads_pf = {0.01};
    bench.fixed_settle_scale = 3.0;
    const std::string deck = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    // 20 ps lead, 1 ns ramp, then three times 1.3 ns
    EXPECT_EQ(count(deck, "\ntran 1e-11 4.92e-09\n"), 2u);
    bench.fixed_settle_scale = 0.99;
    expect_throw_with([&] { write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{}); },
                      "settle scale below 1");
    bench.fixed_settle_scale = std::nan("");
    EXPECT_THROW(write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{}),
                 std::runtime_error);
}

TEST(SpiceDeck, WindowedBenchWritesItsStopTime) {
    ArcBench bench = a1_bench();
    bench.slews_ns = {0.1, 0.4};
    bench.loads_pf = {0.015, 0.04};
    const std::string fixed = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    bench.edges = edge_times();
    const std::string deck = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    for (double slew : bench.slews_ns)
        for (double load : bench.loads_pf) {
            const PassWindow window = windowed_pass(slew, load, *bench.edges, Conditions{});
            for (double stop : {window.first_stop(), window.second_stop()})
                EXPECT_NE(deck.find("\ntran " + format_number(window.max_step_s) + " " + format_number(stop) + "\n"),
                          std::string::npos)
                    << slew << " ns, " << load << " pF";
        }
    EXPECT_NE(deck, fixed);
}

// ============================================================================
// maximum step override
// ============================================================================

// Every cached results file is named by the SHA-256 of its deck, so a bench
// without the override must keep the text that the cache was built from. The
// hash changes with decks/arc.sp on purpose, and must then be written anew.
TEST(SpiceDeck, UnsetMaxStepKeepsTheDeckText) {
    const std::string deck = write_arc_deck(arc_template(), a21oi_1(), a1_bench(), factors(), test_deck_context(), Conditions{});
    EXPECT_EQ(sha256_hex(deck), "fe4b41b14f254a086fb1d91ecc1cbfb48b69b08269d29a7d53f30556a4e1004f");
    // The tolerance line alone moved from the phase-2b text (reltol 1e-5).
    std::string earlier = deck;
    const std::string tolerance = ".option reltol=1e-6 ";
    ASSERT_NE(earlier.find(tolerance), std::string::npos);
    earlier.replace(earlier.find(tolerance), tolerance.size(), ".option reltol=1e-5 ");
    EXPECT_EQ(sha256_hex(earlier), "2c5e9322f22becd62445e9016d6547334076232ad5e1c6e9e22ee67e096f2a5f");
    EXPECT_EQ(count(deck, "\ntran 5e-11 "), 8u);
    EXPECT_EQ(count(deck, "\ntran 1e-11 "), 8u);
}

TEST(SpiceDeck, MaxStepOfTheWindowGivesTheSameText) {
    ArcBench bench = a1_bench();
    bench.slews_ns = {0.01, 0.2};
    const std::string unset = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    bench.max_step_s = 50e-12;
    EXPECT_EQ(write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{}), unset);
}

TEST(SpiceDeck, SetMaxStepInEveryTran) {
    ArcBench bench = a1_bench();
    bench.max_step_s = 0.25e-12;
    const std::string deck = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    EXPECT_EQ(count(deck, "\ntran "), 16u);
    EXPECT_EQ(count(deck, "\ntran 2.5e-13 "), 16u);
    EXPECT_EQ(count(deck, "5e-11"), 0u);

    // The last settle sample sits one step before the stop time.
    const PassWindow window = pass_window(0.5, 0.1, Conditions{});
    EXPECT_NE(deck.find("\ntran 2.5e-13 " + format_number(window.second_stop()) + "\n"), std::string::npos);
    EXPECT_NE(deck.find(" at=" + format_number(window.second_stop() - 0.25e-12) + "\n"), std::string::npos);
}

TEST(SpiceDeck, NonPositiveMaxStepThrows) {
    for (double step : {0.0, -0.25e-12, std::nan(""), std::numeric_limits<double>::infinity()}) {
        ArcBench bench = a1_bench();
        bench.max_step_s = step;
        expect_throw_with([&] { write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{}); },
                          "maximum step");
    }
    ArcBench bench = a1_bench();
    bench.max_step_s = 1e-15;
    EXPECT_NO_THROW(write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{}));
}

// ============================================================================
// decks of several blocks
// ============================================================================

namespace {

// a windowed block at one point and a fixed block stretched three times at
// another, both at 0.6 ns and 0.01 pF
std::vector<ArcBench> window_blocks() {
    ArcBench windowed = a1_bench();
    windowed.points = {coded(1, 1, 1, 1)};
    windowed.slews_ns = {0.6};
    windowed.loads_pf = {0.01};
    windowed.edges = edge_times();
    ArcBench fixed = windowed;
    fixed.points = {coded(0, 0, 0, 0)};
    fixed.edges.reset();
    fixed.fixed_settle_scale = 3.0;
    return {windowed, fixed};
}

std::string write_blocks(const std::vector<ArcBench>& blocks) {
    return write_arc_deck(arc_template(), a21oi_1(), blocks, factors(), test_deck_context(), Conditions{});
}

}  // namespace

TEST(SpiceDeck, BlocksShareOneCompletionLine) {
    ArcBench second = a1_bench();
    second.points = {coded(0, 0, 0, 0)};
    second.slews_ns = {0.2};
    second.loads_pf = {0.001, 0.002, 0.004};
    const std::string deck = write_blocks({a1_bench(), second});
    EXPECT_EQ(count(deck, "approxeffort-complete"), 1u);
    EXPECT_NE(deck.find("echo \"approxeffort-complete passes=11\"\nquit\n"), std::string::npos);
    EXPECT_EQ(count(deck, "\ntran "), 22u);
    EXPECT_EQ(count(deck, "echo \"ROW pass="), 11u);
}

TEST(SpiceDeck, PointsNumberedThroughTheDeck) {
    ArcBench second = a1_bench();
    second.points = {coded(0, 0, 0, 0)};
    second.slews_ns = {0.2};
    second.loads_pf = {0.001, 0.002, 0.004};
    const std::string deck = write_blocks({a1_bench(), second});
    EXPECT_EQ(count(deck, "echo \"RB point="), 3u);
    for (const char* point : {"0", "1", "2"}) EXPECT_EQ(count(deck, std::string("echo \"RB point=") + point + " "), 1u);
    EXPECT_NE(deck.find("* design point 2 coded 0 0 0 0\n"), std::string::npos);
    EXPECT_NE(deck.find("echo \"ROW pass=7 point=1 slew_ns=0.5 load_pf=0.1 "), std::string::npos);
    EXPECT_NE(deck.find("echo \"EDGE pass=8 point=2 slew_ns=0.2 load_pf=0.001 "), std::string::npos);
    EXPECT_NE(deck.find("echo \"ROW pass=10 point=2 slew_ns=0.2 load_pf=0.004 "), std::string::npos);
    // the second block's point comes after the first block's passes
    EXPECT_LT(deck.find("echo \"ROW pass=7 "), deck.find("echo \"RB point=2 "));
}

TEST(SpiceDeck, EachBlockRunsItsOwnWindow) {
    const std::vector<ArcBench> blocks = window_blocks();
    const std::string deck = write_blocks(blocks);
    const PassWindow windowed = windowed_pass(0.6, 0.01, edge_times(), Conditions{});
    const double fixed_stop = 4.92e-09;   // 20 ps lead, 1 ns ramp, three times 1.3 ns
    ASSERT_GT(std::fabs(windowed.second_stop() - fixed_stop), 1e-12);
    EXPECT_NE(deck.find("ROW pass=0 point=0 slew_ns=0.6 load_pf=0.01 tstop=" + format_number(windowed.second_stop()) +
                        " "),
              std::string::npos);
    EXPECT_NE(deck.find("EDGE pass=0 point=0 slew_ns=0.6 load_pf=0.01 tstop1=" +
                        format_number(windowed.first_stop()) + " "),
              std::string::npos);
    EXPECT_NE(deck.find("ROW pass=1 point=1 slew_ns=0.6 load_pf=0.01 tstop=4.92e-09 "), std::string::npos);
    EXPECT_NE(deck.find("EDGE pass=1 point=1 slew_ns=0.6 load_pf=0.01 tstop1=4.92e-09 "), std::string::npos);
    EXPECT_EQ(count(deck, "\ntran 1e-11 4.92e-09\n"), 2u);
    EXPECT_EQ(count(deck, "\ntran 1e-11 " + format_number(windowed.second_stop()) + "\n") +
                  count(deck, "\ntran 1e-11 " + format_number(windowed.first_stop()) + "\n"),
              2u);

    // the same blocks in the other order swap the windows with the passes
    const std::string other = write_blocks({blocks[1], blocks[0]});
    EXPECT_NE(other.find("ROW pass=0 point=0 slew_ns=0.6 load_pf=0.01 tstop=4.92e-09 "), std::string::npos);
    EXPECT_NE(other.find("ROW pass=1 point=1 slew_ns=0.6 load_pf=0.01 tstop=" + format_number(windowed.second_stop()) +
                         " "),
              std::string::npos);
}

TEST(SpiceDeck, EachBlockKeepsItsOwnMaxStep) {
    std::vector<ArcBench> blocks = window_blocks();
    blocks[1].max_step_s = 0.25e-12;
    const std::string deck = write_blocks(blocks);
    EXPECT_EQ(count(deck, "\ntran 2.5e-13 "), 2u);
    EXPECT_EQ(count(deck, "\ntran 1e-11 "), 2u);
}

TEST(SpiceDeck, BlocksOfAnotherGroupOrStateThrow) {
    std::vector<std::function<void(ArcBench&)>> changes = {
        [](ArcBench& b) { b.label = "a2->y"; },
        [](ArcBench& b) { b.related_pin = "A2"; },
        [](ArcBench& b) { b.side = {{"A1", true}, {"B1", false}}; },
        [](ArcBench& b) { b.side["B1"] = true; },
        [](ArcBench& b) { b.output = "A2"; },
        [](ArcBench& b) { b.positive = true; },
        [](ArcBench& b) { b.cell = "sky130_fd_sc_hd__a21oi_2"; }};
    for (std::size_t c = 0; c < changes.size(); ++c) {
        std::vector<ArcBench> blocks = window_blocks();
        changes[c](blocks[1]);
        SCOPED_TRACE("change " + std::to_string(c));
        expect_throw_with([&] { write_blocks(blocks); }, "mixes blocks of another group or state");
        std::swap(blocks[0], blocks[1]);
        expect_throw_with([&] { write_blocks(blocks); }, "mixes blocks of another group or state");
    }
}

TEST(SpiceDeck, EmptyOrGarbledBlockThrows) {
    expect_throw_with([] { write_blocks({}); }, "no blocks");

    std::vector<ArcBench> no_loads = window_blocks();
    no_loads[1].loads_pf.clear();
    expect_throw_with([&] { write_blocks(no_loads); }, "no points, slews or loads");

    std::vector<ArcBench> scale = window_blocks();
    scale[1].fixed_settle_scale = 0.99;
    expect_throw_with([&] { write_blocks(scale); }, "settle scale below 1");

    std::vector<ArcBench> step = window_blocks();
    step[1].max_step_s = 0.0;
    expect_throw_with([&] { write_blocks(step); }, "maximum step");
}

TEST(SpiceDeck, SingleBenchTextEqualsTheListOfOne) {
    const ArcBench bench = a1_bench();
    const std::string single = write_arc_deck(arc_template(), a21oi_1(), bench, factors(), test_deck_context(), Conditions{});
    EXPECT_EQ(write_blocks({bench}), single);
    EXPECT_EQ(sha256_hex(write_blocks({bench})), "fe4b41b14f254a086fb1d91ecc1cbfb48b69b08269d29a7d53f30556a4e1004f");

    const std::vector<ArcBench> windowed = window_blocks();
    EXPECT_EQ(write_arc_deck(arc_template(), a21oi_1(), windowed[0], factors(), test_deck_context(), Conditions{}),
              write_blocks({windowed[0]}));
}

// A bench cut between its points into blocks runs the same passes with the
// same numbers, so its deck text does not change.
TEST(SpiceDeck, BlocksCutBetweenPointsWriteTheBenchText) {
    const ArcBench bench = a1_bench();
    const std::string whole = write_blocks({bench});
    ArcBench first = bench;
    first.points = {bench.points[0]};
    ArcBench second = bench;
    second.points = {bench.points[1]};
    EXPECT_EQ(write_blocks({first, second}), whole);

    std::vector<ArcBench> parts;
    for (const auto& deck : split_deck({bench}, 4))
        for (const DeckPart& part : deck) parts.push_back(part.bench);
    EXPECT_EQ(parts.size(), 2u);
    EXPECT_EQ(write_blocks(parts), whole);
}
