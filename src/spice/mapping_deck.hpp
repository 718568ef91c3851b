// ============================================================================
// mapping_deck.hpp : factor mapping bench on the threshold devices
// ============================================================================
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "spice/arc_deck.hpp"
#include "spice/device_deck.hpp"

namespace approxeffort {

// BSIM4 instances inside the kit subcircuits of the threshold bench
inline const std::string mapping_nfet_path = "@m.xn.msky130_fd_pr__nfet_01v8";
inline const std::string mapping_pfet_path = "@m.xp.msky130_fd_pr__pfet_01v8_hvt";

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

// The threshold bench as write_vth_deck renders it, with its control block
// replaced by the mapping passes. Product passes take their alter lines from
// device_setting and factor_alter_lines; reference passes write their own.
std::string write_mapping_deck(const std::string& vth_template, const ThresholdBench& bench,
                               const FactorTable& table, const DeckContext& context, const Conditions& conditions);

// Throws on a missing, repeated, out-of-order or garbled pass line, a value
// that is not finite, or a missing or wrong completion line.
std::vector<MappingPass> read_mapping_results(std::istream& in, const std::string& source);

}  // namespace approxeffort
