// ============================================================================
// arc_deck.hpp : arc bench decks over factor points, slews, loads
// ============================================================================
#pragma once

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell/netlist.hpp"
#include "common/table.hpp"

namespace approxeffort {

// factor table
// x1 delvto nfet, x2 delvto pfet, x3 mulu0 nfet, x4 mulu0 pfet; coded +1 is slow.
struct FactorTable {
    double vth_n = 0.0;       // volts, positive
    double vth_p = 0.0;       // volts, negative
    double range = 0.10;      // share of Vth and of u0 at coded 1
    std::string run;          // deck hash of the device bench that measured them
};

struct FactorPoint {
    std::array<double, 4> coded{};
};

struct DeviceSetting {
    double delvto_shift = 0.0;
    double mulu0 = 1.0;
};

DeviceSetting device_setting(const FactorTable& table, const FactorPoint& point, Polarity polarity);

// Alter lines of one device at a setting, its delvto relative to the nom_ID
// vector read before the first pass, and the rbd_ID and rbm_ID read-backs.
std::string factor_alter_lines(const std::string& path, const std::string& id, const DeviceSetting& setting);

// Thresholds and supply of the library the tables are written for.
struct Conditions {
    double vdd = 1.8;
    double temperature = 25.0;
    double delay_threshold = 0.5;
    double slew_lower = 0.2;
    double slew_upper = 0.8;
};

// Nominal edge times of one group state over the sweep's kit index, ns. An
// edge ends when the output reaches 80% (rising) or 20% (falling); its time
// counts from the input's 50% crossing. First is the edge after the rising
// input, second the one after the falling input.
struct EdgeTimes {
    Table2 first_end_ns, first_transition_ns, second_end_ns, second_transition_ns;
    void validate() const;
};

// One deck: one timing group and one side state.
struct ArcBench {
    std::string cell;
    std::string label;
    std::string related_pin;
    std::string output;
    bool positive = false;
    std::map<std::string, bool> side;
    std::vector<FactorPoint> points;
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
    // Overrides the window's maximum step in every pass when set.
    std::optional<double> max_step_s;
    // Windows each pass from these edge times when set, else the fixed rule
    // with its settling times multiplied by fixed_settle_scale.
    std::optional<EdgeTimes> edges;
    double fixed_settle_scale = 1.0;
};

// Paths and provenance written into the deck.
struct DeckContext {
    std::string models_lib;
    std::string section = "tt";
    std::string netlist;
    std::string ngspice;
    std::string kit_digest;
};

// Window of one pass; each settle time follows the end of an input ramp. An
// arc pass runs each edge as its own transient (edge_start to first_stop and
// to second_stop); the pin-capacitance bench runs both in one (rise_start to
// stop).
struct PassWindow {
    double lead_s, ramp_s, settle_first_s, settle_second_s, max_step_s;
    double edge_start() const { return lead_s; }
    double edge_end() const { return lead_s + ramp_s; }
    double first_stop() const { return edge_end() + settle_first_s; }
    double second_stop() const { return edge_end() + settle_second_s; }
    double rise_start() const { return lead_s; }
    double rise_end() const { return lead_s + ramp_s; }
    double fall_start() const { return rise_end() + settle_first_s; }
    double fall_end() const { return fall_start() + ramp_s; }
    double stop() const { return fall_end() + settle_second_s; }
};

// slews from this one up run with the tighter maximum step
constexpr double tightened_slew_ns = 0.25;

// Fixed rule: 300 ps plus 100 kohm times the load after each ramp. The
// nominal sweep's kit-index runs use it, because they measure the edge times.
PassWindow pass_window(double slew_ns, double load_pf, const Conditions& conditions);

// Windowed rule: after each ramp, the part of window_edge_scale times the
// nominal edge time that lies past the ramp's end, window_tail_scale times the
// nominal transition at the smallest slew and the same load, and
// window_margin_s. The edge scale covers the slowest design point (coded 2).
constexpr double window_edge_scale = 2.0;
constexpr double window_tail_scale = 6.0;
constexpr double window_margin_s = 100e-12;
PassWindow windowed_pass(double slew_ns, double load_pf, const EdgeTimes& edges, const Conditions& conditions);

// ports that reach only gates
std::vector<std::string> gate_only_ports(const Subcircuit& cell);

// Throws unless the related pin and every side pin are inputs, every other
// input is in the side state, and the output is an output port.
void check_drive(const Subcircuit& cell, const std::string& related_pin, const std::map<std::string, bool>& side,
                 const std::string& output);

// title, provenance, model, netlist and temperature fields of a cell deck
std::map<std::string, std::string> deck_header(const DeckContext& context, const Conditions& conditions,
                                               const std::string& title);

// SPICE path of the BSIM4 device inside the kit's device subcircuit
std::string device_path(const Device& device);

// Per-device lines of a cell instantiated as xdut, shared by the arc decks and
// the factor mapping bench. The nominal lines read nom_ID and nmu_ID before
// the first pass and echo them on a NOM line. The alter lines set every device
// at one point from its own polarity, and the read-back fields are those of
// the point's RB line.
std::string device_nominal_lines(const Subcircuit& cell);
std::string device_alter_lines(const Subcircuit& cell, const FactorTable& factors, const FactorPoint& point);
std::string device_readback_fields(const Subcircuit& cell);

// A deck holds one or more blocks of one timing group and side state. Each
// block is a bench with its own window, run over every point, slew and load
// in that order, and points are numbered through the deck block by block.
std::string write_arc_deck(const std::string& template_text, const Subcircuit& cell,
                           const std::vector<ArcBench>& blocks, const FactorTable& factors,
                           const DeckContext& context, const Conditions& conditions);
std::string write_arc_deck(const std::string& template_text, const Subcircuit& cell, const ArcBench& bench,
                           const FactorTable& factors, const DeckContext& context, const Conditions& conditions);

std::size_t pass_count(const ArcBench& bench);

// The first block of another cell, group or state than the first block, or
// nullptr when every block belongs to one deck.
const ArcBench* block_of_other_bench(const std::vector<ArcBench>& blocks);

// Passes of one deck at the most. A step writes one deck per timing group and
// side state, split only at this count.
constexpr std::size_t deck_pass_limit = 1000;

// One block of a split deck and the step block it came from.
struct DeckPart {
    std::size_t block = 0;
    ArcBench bench;
};

// A step's blocks in decks of at most max_passes passes, in order. A block is
// cut between whole points, and a point between whole slews, where a deck
// fills up.
std::vector<std::vector<DeckPart>> split_deck(const std::vector<ArcBench>& blocks, std::size_t max_passes);

// Replaces every {{KEY}}; a key left in the text, or one not used, throws.
std::string fill_template(const std::string& template_text, const std::map<std::string, std::string>& values);

std::string format_number(double value);

}  // namespace approxeffort
