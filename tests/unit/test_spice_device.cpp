// ============================================================================
// test_spice_device.cpp : threshold and pin capacitance results
// ============================================================================
#include <gtest/gtest.h>

#include "test_support.hpp"

#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "spice/device_deck.hpp"

using namespace approxeffort;

namespace {

// ============================================================================
// threshold results
// ============================================================================

std::string vth_line(const std::string& device, const std::string& vth) {
    return "VTH device=" + device + " w_um=0.65 l_um=0.15 current=4.333333333e-07 vth=" + vth + "\n";
}

const std::string vth_complete = "approxeffort-complete passes=2\n";

FactorTable read_vth(const std::string& text) {
    std::istringstream in(text);
    return read_vth_results(in, "vth.txt");
}

// ============================================================================
// pin capacitance results
// ============================================================================

PinCapBench a21oi_bench() {
    PinCapBench bench;
    bench.cell = "sky130_fd_sc_hd__a21oi_1";
    bench.inputs = {"A1", "A2", "B1"};
    bench.cases = {{"A1", {{"A2", true}, {"B1", false}}},
                   {"A2", {{"A1", true}, {"B1", false}}},
                   {"B1", {{"A1", false}, {"A2", false}}}};
    bench.output = "Y";
    return bench;
}

std::string pincap_line(int pass, const std::string& pin, const std::string& rise_charge,
                        const std::string& fall_charge, const std::string& end = "1.1e-09") {
    return "PINCAP pass=" + std::to_string(pass) + " pin=" + pin + " tstop=1.1e-09 np=211 tend=" + end +
           " qr=" + rise_charge + " qf=" + fall_charge + "\n";
}

const std::string pincap_complete = "approxeffort-complete passes=3\n";

std::map<std::string, PinCapacitance> read_pincap(const std::string& text) {
    std::istringstream in(text);
    return read_pincap_results(in, "pincap.txt", a21oi_bench(), Conditions{});
}

std::string good_pincap() {
    return pincap_line(0, "A1", "-3.6e-15", "4.5e-15") + pincap_line(1, "A2", "-2.7e-15", "2.52e-15") +
           pincap_line(2, "B1", "-4.5e-15", "3.6e-15") + pincap_complete;
}

}  // namespace

TEST(SpiceDevice, ThresholdsRead) {
    const FactorTable table = read_vth(vth_line("nfet_01v8", "0.680761") + vth_line("pfet_01v8_hvt", "-0.871725") +
                                       vth_complete);
    EXPECT_DOUBLE_EQ(table.vth_n, 0.680761);
    EXPECT_DOUBLE_EQ(table.vth_p, -0.871725);
}

TEST(SpiceDevice, ThresholdsInEitherOrder) {
    const FactorTable table = read_vth(vth_line("pfet_01v8_hvt", "-0.5") + vth_line("nfet_01v8", "0.6") + vth_complete);
    EXPECT_DOUBLE_EQ(table.vth_n, 0.6);
    EXPECT_DOUBLE_EQ(table.vth_p, -0.5);
}

TEST(SpiceDevice, ThresholdsWithoutCompletionThrow) {
    expect_throw_with([] { read_vth(vth_line("nfet_01v8", "0.68") + vth_line("pfet_01v8_hvt", "-0.87")); },
                      "no completion line");
}

TEST(SpiceDevice, MissingPfetThresholdThrows) {
    expect_throw_with([] { read_vth(vth_line("nfet_01v8", "0.68") + vth_complete); }, "missing");
}

TEST(SpiceDevice, MissingNfetThresholdThrows) {
    expect_throw_with([] { read_vth(vth_line("pfet_01v8_hvt", "-0.87") + vth_complete); }, "missing");
}

TEST(SpiceDevice, NegativeNfetThresholdThrows) {
    expect_throw_with([] { read_vth(vth_line("nfet_01v8", "-0.68") + vth_line("pfet_01v8_hvt", "-0.87") + vth_complete); },
                      "wrong sign");
}

TEST(SpiceDevice, ZeroNfetThresholdThrows) {
    expect_throw_with([] { read_vth(vth_line("nfet_01v8", "0") + vth_line("pfet_01v8_hvt", "-0.87") + vth_complete); },
                      "wrong sign");
}

TEST(SpiceDevice, PositivePfetThresholdThrows) {
    expect_throw_with([] { read_vth(vth_line("nfet_01v8", "0.68") + vth_line("pfet_01v8_hvt", "0.87") + vth_complete); },
                      "wrong sign");
}

TEST(SpiceDevice, UnparsableThresholdThrows) {
    expect_throw_with([] { read_vth(vth_line("nfet_01v8", "$&vthn") + vth_line("pfet_01v8_hvt", "-0.87") + vth_complete); },
                      "threshold measure failed");
    expect_throw_with([] { read_vth(vth_line("nfet_01v8", "") + vth_line("pfet_01v8_hvt", "-0.87") + vth_complete); },
                      "threshold measure failed");
    expect_throw_with([] { read_vth(vth_line("nfet_01v8", "0.68V") + vth_line("pfet_01v8_hvt", "-0.87") + vth_complete); },
                      "threshold measure failed");
}

TEST(SpiceDevice, ThresholdLineWithoutDeviceThrows) {
    expect_throw_with([] { read_vth("VTH w_um=0.65 vth=0.68\n" + vth_line("pfet_01v8_hvt", "-0.87") + vth_complete); },
                      "threshold measure failed");
}

TEST(SpiceDevice, RepeatedThresholdThrows) {
    EXPECT_THROW(read_vth(vth_line("nfet_01v8", "0.68") + vth_line("nfet_01v8", "0.61") +
                          vth_line("pfet_01v8_hvt", "-0.87") + vth_complete),
                 std::runtime_error);
}

TEST(SpiceDevice, UnknownThresholdDeviceThrows) {
    EXPECT_THROW(read_vth(vth_line("nfet_01v8", "0.68") + vth_line("nokit_fet", "0.5") +
                          vth_line("pfet_01v8_hvt", "-0.87") + vth_complete),
                 std::runtime_error);
}

TEST(SpiceDevice, PinCapacitanceFromCharge) {
    const auto pins = read_pincap(good_pincap());
    ASSERT_EQ(pins.size(), 3u);
    // C = -q_rise / 1.8 V and q_fall / 1.8 V
    EXPECT_NEAR(pins.at("A1").rise.in_femtofarads(), 2.0, 1e-9);
    EXPECT_NEAR(pins.at("A1").fall.in_femtofarads(), 2.5, 1e-9);
    EXPECT_NEAR(pins.at("A2").rise.in_femtofarads(), 1.5, 1e-9);
    EXPECT_NEAR(pins.at("A2").fall.in_femtofarads(), 1.4, 1e-9);
    EXPECT_NEAR(pins.at("B1").rise.in_femtofarads(), 2.5, 1e-9);
    EXPECT_NEAR(pins.at("B1").fall.in_femtofarads(), 2.0, 1e-9);
}

TEST(SpiceDevice, PinCapacitanceFollowsSupply) {
    Conditions conditions;
    conditions.vdd = 1.2;
    std::istringstream in(good_pincap());
    const auto pins = read_pincap_results(in, "pincap.txt", a21oi_bench(), conditions);
    EXPECT_NEAR(pins.at("A1").rise.in_femtofarads(), 3.0, 1e-9);
    EXPECT_NEAR(pins.at("A1").fall.in_femtofarads(), 3.75, 1e-9);
}

TEST(SpiceDevice, MissingPinThrows) {
    const std::string text = pincap_line(0, "A1", "-3.6e-15", "4.5e-15") +
                             pincap_line(1, "A2", "-2.7e-15", "2.52e-15") + pincap_complete;
    expect_throw_with([&] { read_pincap(text); }, "pin B1 not measured");
}

TEST(SpiceDevice, DuplicatePinThrows) {
    const std::string text = pincap_line(0, "A1", "-3.6e-15", "4.5e-15") +
                             pincap_line(1, "A1", "-2.7e-15", "2.52e-15") +
                             pincap_line(2, "B1", "-4.5e-15", "3.6e-15") + pincap_complete;
    expect_throw_with([&] { read_pincap(text); }, "pin A1 measured twice");
}

TEST(SpiceDevice, PinNotInBenchThrows) {
    const std::string text = pincap_line(0, "A1", "-3.6e-15", "4.5e-15") +
                             pincap_line(1, "A2", "-2.7e-15", "2.52e-15") +
                             pincap_line(2, "B1", "-4.5e-15", "3.6e-15") +
                             pincap_line(3, "C1", "-4.5e-15", "3.6e-15") + pincap_complete;
    EXPECT_THROW(read_pincap(text), std::runtime_error);
}

TEST(SpiceDevice, PositiveRiseChargeThrows) {
    const std::string text = pincap_line(0, "A1", "3.6e-15", "4.5e-15") +
                             pincap_line(1, "A2", "-2.7e-15", "2.52e-15") +
                             pincap_line(2, "B1", "-4.5e-15", "3.6e-15") + pincap_complete;
    expect_throw_with([&] { read_pincap(text); }, "wrong sign");
}

TEST(SpiceDevice, NegativeFallChargeThrows) {
    const std::string text = pincap_line(0, "A1", "-3.6e-15", "-4.5e-15") +
                             pincap_line(1, "A2", "-2.7e-15", "2.52e-15") +
                             pincap_line(2, "B1", "-4.5e-15", "3.6e-15") + pincap_complete;
    expect_throw_with([&] { read_pincap(text); }, "wrong sign");
}

TEST(SpiceDevice, ZeroChargeThrows) {
    const std::string rise = pincap_line(0, "A1", "0", "4.5e-15") + pincap_line(1, "A2", "-2.7e-15", "2.52e-15") +
                             pincap_line(2, "B1", "-4.5e-15", "3.6e-15") + pincap_complete;
    expect_throw_with([&] { read_pincap(rise); }, "charge measure of pin A1 failed");
    const std::string fall = pincap_line(0, "A1", "-3.6e-15", "4.5e-15") +
                             pincap_line(1, "A2", "-2.7e-15", "0") + pincap_line(2, "B1", "-4.5e-15", "3.6e-15") +
                             pincap_complete;
    expect_throw_with([&] { read_pincap(fall); }, "charge measure of pin A2 failed");
}

TEST(SpiceDevice, UnexpandedChargeThrowsWithMessage) {
    const std::string text = pincap_line(0, "A1", "-3.6e-15", "4.5e-15") + "Error: measure qf failed\n" +
                             pincap_line(1, "A2", "-2.7e-15", "$&qf") + pincap_line(2, "B1", "-4.5e-15", "3.6e-15") +
                             pincap_complete;
    expect_throw_with([&] { read_pincap(text); }, "(Error: measure qf failed)");
}

TEST(SpiceDevice, ShortPinTransientThrows) {
    const std::string text = pincap_line(0, "A1", "-3.6e-15", "4.5e-15", "1.0e-09") +
                             pincap_line(1, "A2", "-2.7e-15", "2.52e-15") +
                             pincap_line(2, "B1", "-4.5e-15", "3.6e-15") + pincap_complete;
    expect_throw_with([&] { read_pincap(text); }, "transient of pin A1 incomplete");
}

TEST(SpiceDevice, PinCapacitanceWithoutCompletionThrows) {
    std::string text = good_pincap();
    text.erase(text.find("approxeffort-complete"));
    expect_throw_with([&] { read_pincap(text); }, "no completion line");
}

TEST(SpiceDevice, PinCapacitanceWrongCountThrows) {
    std::string text = good_pincap();
    text.replace(text.find("passes=3"), 8, "passes=2");
    expect_throw_with([&] { read_pincap(text); }, "completion line");
}

// ============================================================================
// committed factor table against a fresh device bench
// ============================================================================

namespace {

FactorTable thresholds(double vth_n, double vth_p) {
    FactorTable table;
    table.vth_n = vth_n;
    table.vth_p = vth_p;
    return table;
}

}  // namespace

TEST(SpiceDevice, FactorTableJustInsideAccepted) {
    EXPECT_NO_THROW(check_factor_table(thresholds(0.680761, -0.871725), thresholds(0.680761 + 0.99e-4, -0.871725)));
    EXPECT_NO_THROW(check_factor_table(thresholds(0.680761, -0.871725), thresholds(0.680761, -0.871725 - 0.99e-4)));
}

TEST(SpiceDevice, FactorTableJustPastRefusedEitherThreshold) {
    expect_throw_with([] { check_factor_table(thresholds(0.680761, -0.871725), thresholds(0.680761 + 1.01e-4, -0.871725)); },
                      "differs from the device bench");
    expect_throw_with([] { check_factor_table(thresholds(0.680761, -0.871725), thresholds(0.680761, -0.871725 + 1.01e-4)); },
                      "differs from the device bench");
}

TEST(SpiceDevice, FactorTableDifferenceInBothOrders) {
    EXPECT_THROW(check_factor_table(thresholds(0.70, -0.87), thresholds(0.68, -0.87)), std::runtime_error);
    EXPECT_THROW(check_factor_table(thresholds(0.68, -0.87), thresholds(0.70, -0.87)), std::runtime_error);
}

TEST(SpiceDevice, FactorTableGarbledThresholdRefused) {
    EXPECT_THROW(check_factor_table(thresholds(std::nan(""), -0.87), thresholds(0.68, -0.87)), std::runtime_error);
}
