// ============================================================================
// recognise.hpp : cell function, arcs and side states from DC runs
// ============================================================================
#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "cell/kit.hpp"
#include "cell/netlist.hpp"

namespace approxeffort {

// ----------------------------------------------------------------------------
// ports
// ----------------------------------------------------------------------------

// Each list keeps the subcircuit port order.
struct PortClasses {
    std::vector<std::string> inputs, outputs, supplies;
};

// Inputs reach only fet gates. Outputs reach a drain or source. The supplies
// must be exactly VPWR, VGND, VPB and VNB.
PortClasses classify_ports(const Subcircuit& subcircuit);

// ----------------------------------------------------------------------------
// truth table
// ----------------------------------------------------------------------------

constexpr int    max_truth_inputs        = 6;
constexpr double truth_supply_volts      = 1.8;
constexpr double truth_threshold_volts   = 0.9;
constexpr double truth_undecided_volts   = 0.2;  // either side of the threshold
constexpr double truth_rail_margin_volts = 0.2;  // beyond 0 V or the supply

// Bit convention: the first input is the most significant bit. Row index r
// gives input i (0-based, in input order) the value (r >> (n-1-i)) & 1, and
// the vector is written with the first input first, so vector=011 of inputs
// A1 A2 B1 is row 3 with A1=0, A2=1, B1=1.
struct TruthTable {
    std::vector<std::string> inputs, outputs;
    std::vector<std::vector<bool>> rows;  // rows[vector][output]
};

// Throws unless the table has 1 to 6 inputs, an output, and one row of the
// right width for every vector.
void check_truth_table(const TruthTable& table);

// Fills the placeholders {{TITLE}} {{MODELS}} {{NETLIST}} {{INSTANCE}}
// {{SOURCES}} {{VECTORS}} of decks/truth.sp. Each must appear exactly once.
std::string write_truth_deck(const std::string& template_text, const Subcircuit& subcircuit,
                             const PortClasses& ports, const KitPaths& kit);

// Reads the ngspice output of that deck. An output is 1 above 0.9 V and 0
// below it. A value within 0.2 V of 0.9 V is refused as undecided, and one
// more than 0.2 V beyond either rail is refused as well.
TruthTable read_truth_results(std::istream& in, const PortClasses& ports);

// ----------------------------------------------------------------------------
// function
// ----------------------------------------------------------------------------

// Minimal sum of products in Liberty syntax, for example "!((A1&A2) | B1)".
// The complement form is used only when it needs fewer literals.
std::string function_string(const TruthTable& table, int output);

// ----------------------------------------------------------------------------
// arcs
// ----------------------------------------------------------------------------

enum class Sense { positive_unate, negative_unate };

// inputs holds the other inputs of the arc
struct SideState {
    std::map<std::string, bool> inputs;
    Sense sense = Sense::positive_unate;
};

struct TimingGroup {
    std::string related_pin, output;
    Sense sense = Sense::positive_unate;
    std::vector<SideState> states;
};

// Groups run by output, then by input, in port order, with the positive group
// of a binate arc ahead of its negative one. States ascend by vector.
struct Recognition {
    std::string cell;
    PortClasses ports;
    std::map<std::string, std::string> functions;  // output -> function
    std::vector<TimingGroup> groups;
    int arcs = 0;
};

Recognition recognise(const std::string& cell, const PortClasses& ports, const TruthTable& table);

std::string sense_name(Sense sense);
Sense sense_from_name(const std::string& name);

nlohmann::json to_json(const Recognition& recognition);
Recognition recognition_from_json(const nlohmann::json& json);

}  // namespace approxeffort
