// ============================================================================
// test_spice_mapping.cpp : factor alter lines and the mapping bench
// ============================================================================
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "cell/netlist.hpp"
#include "spice/arc_deck.hpp"
#include "spice/cache.hpp"

using namespace approxeffort;

namespace {

FactorTable committed_factors() {
    FactorTable table;
    table.vth_n = 0.680761;
    table.vth_p = -0.871725;
    table.range = 0.1;
    return table;
}

DeckContext context() {
    DeckContext deck;
    deck.models_lib = "models/combined.lib.spice";
    deck.section = "tt";
    deck.netlist = "cells/cells.spice";
    deck.ngspice = "ngspice-45";
    deck.kit_digest = "0123abcd";
    return deck;
}

Device fet(const std::string& name, const std::string& source, const std::string& bulk, const std::string& model,
           double width_um, Polarity polarity) {
    Device device;
    device.name = name;
    device.drain = "Y";
    device.gate = "A";
    device.source = source;
    device.bulk = bulk;
    device.model = model;
    device.width_um = width_um;
    device.length_um = 0.15;
    device.polarity = polarity;
    return device;
}

// inv_1 written out here, so the recorded deck does not follow the kit netlist
Subcircuit inverter() {
    Subcircuit cell;
    cell.name = "sky130_fd_sc_hd__inv_1";
    cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    cell.devices = {fet("X0", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, Polarity::n),
                    fet("X1", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1.0, Polarity::p)};
    return cell;
}

// Unequal factors on every axis, and the zero point, whose pfet shift prints as -0.
ArcBench recorded_bench() {
    ArcBench bench;
    bench.cell = "sky130_fd_sc_hd__inv_1";
    bench.label = "a->y";
    bench.related_pin = "A";
    bench.output = "Y";
    bench.positive = false;
    bench.points = {FactorPoint{{1, -1, 0.5, -0.25}}, FactorPoint{{0, 0, 0, 0}}, FactorPoint{{-0.6, 0.3, -1, 1}}};
    bench.slews_ns = {0.05};
    bench.loads_pf = {0.002};
    return bench;
}

std::string project_file(const std::string& path) { return read_text(std::string(PROJECT_ROOT) + "/" + path); }

}  // namespace

// ============================================================================
// arc deck bytes
// ============================================================================

// The SHA-256 of an arc deck names its run, so any byte that moves reruns
// every transient of the project.
TEST(SpiceMapping, ArcDeckMatchesRecordedText) {
    const std::string deck = write_arc_deck(project_file("decks/arc.sp"), inverter(), recorded_bench(),
                                            committed_factors(), context(), Conditions{});
    const std::string recorded = project_file("tests/cases/spice/arc_inv_record.sp");
    EXPECT_EQ(deck, recorded);
}
