// ============================================================================
// mapping_deck.hpp : factor mapping bench on the threshold devices
// ============================================================================
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "cell/netlist.hpp"
#include "spice/arc_deck.hpp"
#include "spice/device_deck.hpp"

namespace approxeffort {

// The two devices of the threshold bench, written as one cell in the kit's
// netlist form and placed as xdut in place of its xn and xp lines.
inline const std::string mapping_bench_cell = "approxeffort_factor_bench";

std::string mapping_bench_netlist(const ThresholdBench& bench);

enum class MappingBench { nominal, product, reference };

const char* mapping_bench_name(MappingBench bench);

// One device in one pass. The drain current is the magnitude at the last
// point of the sweep (|Vgs| = 1.8 V) and |Vds| = 0.1 V; delvto and mulu0 are
// read back after the alter lines.
struct MappingFigures {
    double vth = 0.0;
    double drain_current = 0.0;
    double delvto = 0.0;
    double mulu0 = 0.0;
};

struct MappingPass {
    int factor = 0;   // 1 to 4, 0 on the nominal pass
    int sign = 0;     // +1 or -1, 0 on the nominal pass
    MappingBench bench = MappingBench::nominal;
    MappingFigures nfet, pfet;
};

// The nominal pass, then for x1 to x4 at +1 and -1 a product pass and a
// reference pass, in deck order.
std::vector<MappingPass> mapping_plan();

// Replaces the lines between the .control and .endc lines; throws unless
// each marker line occurs exactly once and in that order.
std::string replace_control_block(const std::string& deck, const std::string& control);

// Alter lines of a product pass, written by the arc deck's own per-device
// code over the bench cell as the netlist reader parsed it.
std::string product_pass_lines(const Subcircuit& bench_cell, const FactorTable& table, int factor, int sign);

// The threshold bench as write_vth_deck renders it, with its two devices read
// back as the bench cell and its control block replaced by the mapping passes.
// Product passes run the arc deck's per-device code on the parsed cell, and
// reference passes take polarity, paths and numbers from the check's own list.
std::string write_mapping_deck(const std::string& vth_template, const ThresholdBench& bench,
                               const FactorTable& table, const DeckContext& context, const Conditions& conditions);

// Throws on a missing, repeated, out-of-order or garbled pass line, a value
// that is not finite, or a missing or wrong completion line.
std::vector<MappingPass> read_mapping_results(std::istream& in, const std::string& source);

}  // namespace approxeffort
