// ============================================================================
// device_deck.hpp : threshold and pin capacitance benches
// ============================================================================
#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

#include "cell/netlist.hpp"
#include "common/units.hpp"
#include "spice/arc_deck.hpp"

namespace approxeffort {

// constant-current threshold bench
struct ThresholdBench {
    double nfet_width_um = 0.65, nfet_length_um = 0.15;
    double pfet_width_um = 1.0, pfet_length_um = 0.15;
    double current_per_square = 100e-9;   // A times W/L
};

std::string write_vth_deck(const std::string& template_text, const ThresholdBench& bench, const DeckContext& context,
                           const Conditions& conditions);

// Vth,n and Vth,p in volts; throws on a missing or unreadable line.
FactorTable read_vth_results(std::istream& in, const std::string& source);

// Throws when the committed table and a fresh device bench differ by more
// than the tolerance on either threshold.
void check_factor_table(const FactorTable& committed, const FactorTable& measured, double tolerance_volts = 1e-4);

// pin capacitance bench
struct PinCase {
    std::string pin;
    std::map<std::string, bool> side;   // every other input
};

struct PinCapBench {
    std::string cell;
    std::vector<std::string> inputs;
    std::vector<PinCase> cases;
    std::string output;
    double slew_ns = 0.01;
    double load_pf = 0.0005;
};

struct PinCapacitance {
    Capacitance rise, fall;
};

std::string write_pincap_deck(const std::string& template_text, const Subcircuit& cell, const PinCapBench& bench,
                              const DeckContext& context, const Conditions& conditions);

std::map<std::string, PinCapacitance> read_pincap_results(std::istream& in, const std::string& source,
                                                          const PinCapBench& bench, const Conditions& conditions);

}  // namespace approxeffort
