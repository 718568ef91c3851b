// ============================================================================
// mapping_deck.cpp : factor mapping bench on the threshold devices
// ============================================================================
#include "spice/mapping_deck.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "common/text.hpp"
#include "spice/results.hpp"

namespace approxeffort {

namespace {

struct ControlSpan {
    std::size_t body_begin = 0, body_end = 0;
};

ControlSpan control_span(const std::string& deck) {
    ControlSpan span;
    int opens = 0, closes = 0;
    std::size_t at = 0;
    while (at < deck.size()) {
        std::size_t end = deck.find('\n', at);
        if (end == std::string::npos) end = deck.size();
        const std::string line = deck.substr(at, end - at);
        if (line == ".control") {
            ++opens;
            span.body_begin = end + 1;
        } else if (line == ".endc") {
            ++closes;
            span.body_end = at;
        }
        at = end + 1;
    }
    if (opens != 1 || closes != 1)
        throw std::runtime_error("deck has " + std::to_string(opens) + " .control and " + std::to_string(closes) +
                                 " .endc lines, not one of each");
    if (span.body_begin > span.body_end) throw std::runtime_error("deck has its .endc line before .control");
    return span;
}

// sweep and measure lines of the threshold bench
std::array<std::string, 4> sweep_lines(const std::string& deck) {
    const ControlSpan span = control_span(deck);
    std::istringstream body(deck.substr(span.body_begin, span.body_end - span.body_begin));
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(body, line))
        if (line.rfind("dc ", 0) == 0 || line.rfind("meas ", 0) == 0) lines.push_back(line);
    const std::array<const char*, 4> starts = {"dc vgn ", "meas dc vthn when i(vdn)=", "dc vgp ",
                                               "meas dc vthp when i(vdp)="};
    if (lines.size() != starts.size())
        throw std::runtime_error("threshold bench has " + std::to_string(lines.size()) +
                                 " sweep and measure lines, not the nfet and pfet sweep with one measure each");
    std::array<std::string, 4> result;
    for (std::size_t i = 0; i < starts.size(); ++i) {
        if (lines[i].rfind(starts[i], 0) != 0)
            throw std::runtime_error("threshold bench line '" + lines[i] + "' is not '" + starts[i] + "...'");
        result[i] = lines[i];
    }
    return result;
}

// ----------------------------------------------------------------------------
// reference side
// ----------------------------------------------------------------------------

// The check's own list of the bench devices. A reference pass takes polarity,
// instance path and numbers from here and never from the cell reader.
struct ReferenceDevice {
    const char* threshold_instance;   // line of the threshold bench it stands for
    const char* name;
    const char* drain;
    const char* gate;
    const char* model;
};

constexpr std::array<ReferenceDevice, 2> reference_devices = {{
    {"xn", "X0", "DN", "GN", "sky130_fd_pr__nfet_01v8"},
    {"xp", "X1", "DP", "GP", "sky130_fd_pr__pfet_01v8_hvt"},
}};

const char* const bench_instance = "xdut";

bool reference_is_nfet(const ReferenceDevice& device) {
    const std::string model = device.model;
    if (model == "sky130_fd_pr__nfet_01v8") return true;
    if (model == "sky130_fd_pr__pfet_01v8_hvt") return false;
    throw std::runtime_error("mapping bench device " + std::string(device.name) + " has the unknown model " + model);
}

const ReferenceDevice& reference_device(bool nfet) {
    for (const ReferenceDevice& device : reference_devices)
        if (reference_is_nfet(device) == nfet) return device;
    throw std::runtime_error(std::string("mapping bench has no ") + (nfet ? "nfet" : "pfet"));
}

std::string reference_id(const ReferenceDevice& device) { return lower_case(device.name); }

std::string reference_path(const ReferenceDevice& device) {
    return std::string("@m.") + bench_instance + "." + reference_id(device) + ".m" + device.model;
}

std::string reference_number(double value) {
    if (!std::isfinite(value)) throw std::runtime_error("reference alter value is not finite");
    std::ostringstream text;
    text.precision(10);
    text << value;
    return text.str();
}

struct ReferenceValues {
    double shift_n = 0.0, shift_p = 0.0, mulu0_n = 1.0, mulu0_p = 1.0;
};

ReferenceValues reference_values(const FactorTable& table, int factor, int sign) {
    ReferenceValues values;
    const double step = sign * table.range;
    if (factor == 1) values.shift_n = step * table.vth_n;
    // Vth,p is negative, so coded +1 gives the pfet a negative shift.
    if (factor == 2) values.shift_p = step * table.vth_p;
    if (factor == 3) values.mulu0_n = 1.0 - step;
    if (factor == 4) values.mulu0_p = 1.0 - step;
    return values;
}

std::string reference_nominal_lines() {
    std::string lines;
    for (const ReferenceDevice& device : reference_devices)
        lines += "let ref_" + reference_id(device) + " = " + reference_path(device) + "[delvto]\n";
    return lines;
}

std::string reference_lines(const ReferenceValues& values) {
    std::ostringstream text;
    for (const ReferenceDevice& device : reference_devices) {
        const bool nfet = reference_is_nfet(device);
        const std::string path = reference_path(device), id = reference_id(device);
        text << "alter " << path << "[delvto] = ref_" << id << " + "
             << reference_number(nfet ? values.shift_n : values.shift_p) << "\n"
             << "alter " << path << "[mulu0] = " << reference_number(nfet ? values.mulu0_n : values.mulu0_p) << "\n"
             << "let rbd_" << id << " = " << path << "[delvto]\n"
             << "let rbm_" << id << " = " << path << "[mulu0]\n";
    }
    return text.str();
}

// ----------------------------------------------------------------------------
// bench cell in the threshold deck
// ----------------------------------------------------------------------------

double reference_width(const ReferenceDevice& device, const ThresholdBench& bench) {
    return reference_is_nfet(device) ? bench.nfet_width_um : bench.pfet_width_um;
}

double reference_length(const ReferenceDevice& device, const ThresholdBench& bench) {
    return reference_is_nfet(device) ? bench.nfet_length_um : bench.pfet_length_um;
}

// the product's instance line, as the arc deck places a cell
std::string instance_line(const Subcircuit& cell) {
    std::string line = bench_instance;
    for (const std::string& port : cell.ports) line += " " + lower_case(port);
    return line + " " + cell.name + "\n";
}

// Puts the bench cell and its instance in place of the xn line and drops the
// xp line. Throws unless both lines are there once, as the reference list and
// the bench sizes give them, and the deck places no other instance.
std::string with_bench_cell(const std::string& deck, const ThresholdBench& bench, const std::string& netlist,
                            const Subcircuit& cell) {
    std::array<std::string, reference_devices.size()> expected;
    for (std::size_t i = 0; i < reference_devices.size(); ++i) {
        const ReferenceDevice& device = reference_devices[i];
        expected[i] = std::string(device.threshold_instance) + " " + lower_case(device.drain) + " " +
                      lower_case(device.gate) + " 0 0 " + device.model + " w=" +
                      format_number(reference_width(device, bench)) + " l=" +
                      format_number(reference_length(device, bench));
    }

    std::string out;
    std::array<int, reference_devices.size()> found{};
    std::size_t at = 0;
    while (at < deck.size()) {
        std::size_t end = deck.find('\n', at);
        end = end == std::string::npos ? deck.size() : end + 1;
        const std::string text = deck.substr(at, end - at);
        const std::string line = text.back() == '\n' ? text.substr(0, text.size() - 1) : text;
        at = end;
        const auto match = std::find(expected.begin(), expected.end(), line);
        if (match == expected.end()) {
            if (!line.empty() && (line[0] == 'x' || line[0] == 'X'))
                throw std::runtime_error("threshold bench places an instance the mapping bench does not know: " +
                                         line);
            out += text;
            continue;
        }
        const auto index = static_cast<std::size_t>(match - expected.begin());
        ++found[index];
        if (index == 0) out += netlist + instance_line(cell);
    }
    for (std::size_t i = 0; i < expected.size(); ++i)
        if (found[i] != 1)
            throw std::runtime_error("threshold bench has " + std::to_string(found[i]) + " lines '" + expected[i] +
                                     "', not one");
    return out;
}

std::string pass_label(const MappingPass& pass) {
    if (pass.bench == MappingBench::nominal) return "nominal";
    return "x" + std::to_string(pass.factor) + (pass.sign > 0 ? " = +1 " : " = -1 ") + mapping_bench_name(pass.bench);
}

constexpr std::array<const char*, 8> figure_keys = {"vthn", "idn", "delvto_n", "mulu0_n",
                                                "vthp", "idp", "delvto_p", "mulu0_p"};

}  // namespace

const char* mapping_bench_name(MappingBench bench) {
    switch (bench) {
        case MappingBench::nominal: return "nominal";
        case MappingBench::product: return "product";
        case MappingBench::reference: return "reference";
    }
    throw std::runtime_error("unknown mapping bench");
}

std::vector<MappingPass> mapping_plan() {
    std::vector<MappingPass> plan(1);
    for (int factor = 1; factor <= 4; ++factor)
        for (int sign : {1, -1})
            for (MappingBench bench : {MappingBench::product, MappingBench::reference}) {
                MappingPass pass;
                pass.factor = factor;
                pass.sign = sign;
                pass.bench = bench;
                plan.push_back(pass);
            }
    return plan;
}

std::string replace_control_block(const std::string& deck, const std::string& control) {
    const ControlSpan span = control_span(deck);
    return deck.substr(0, span.body_begin) + control + deck.substr(span.body_end);
}

std::string mapping_bench_netlist(const ThresholdBench& bench) {
    std::ostringstream text;
    text << ".subckt " << mapping_bench_cell;
    for (const ReferenceDevice& device : reference_devices) text << " " << device.drain << " " << device.gate;
    text << "\n";

    // Sizes are written as the kit writes them (w=650000u is 0.65 um under the
    // models' scale=1.0u), so the reader parses them as it parses a cell.
    for (const ReferenceDevice& device : reference_devices)
        text << device.name << " " << device.drain << " " << device.gate << " 0 0 " << device.model
             << " w=" << format_number(reference_width(device, bench) * 1e6) << "u"
             << " l=" << format_number(reference_length(device, bench) * 1e6) << "u\n";
    text << ".ends\n";
    return text.str();
}

std::string product_pass_lines(const Subcircuit& bench_cell, const FactorTable& table, int factor, int sign) {
    if (factor < 1 || factor > 4 || (sign != 1 && sign != -1))
        throw std::runtime_error("product pass needs a factor of 1 to 4 at +1 or -1");
    FactorPoint point;
    point.coded[static_cast<std::size_t>(factor - 1)] = sign;
    return device_alter_lines(bench_cell, table, point);
}

std::string write_mapping_deck(const std::string& vth_template, const ThresholdBench& bench,
                               const FactorTable& table, const DeckContext& context, const Conditions& conditions) {
    const std::string threshold_deck = write_vth_deck(vth_template, bench, context, conditions);
    const std::array<std::string, 4> sweep = sweep_lines(threshold_deck);
    const auto plan = mapping_plan();

    // bench cell through the netlist reader
    const std::string netlist = mapping_bench_netlist(bench);
    std::istringstream netlist_in(netlist);
    const Subcircuit cell = parse_subcircuit(netlist_in, mapping_bench_cell, "factor mapping bench");
    const std::string nfet_id = reference_id(reference_device(true));
    const std::string pfet_id = reference_id(reference_device(false));

    std::ostringstream control;
    control << "set noaskquit\n"
            << "set numdgt=10\n\n"
            << "* kit threshold shift of each device\n"
            << device_nominal_lines(cell)
            << "* the same, read by the reference\n"
            << reference_nominal_lines();

    for (std::size_t i = 0; i < plan.size(); ++i) {
        const MappingPass& pass = plan[i];
        control << "\n* pass " << i << " " << pass_label(pass) << "\n";

        // alter lines of both devices
        if (pass.bench == MappingBench::product)
            control << product_pass_lines(cell, table, pass.factor, pass.sign);
        else
            control << reference_lines(reference_values(table, pass.factor, pass.sign));

        // Each sweep's plot is destroyed before the next, so the nfet figures
        // are kept in shell variables until the pass line is written.
        control << sweep[0] << "\n"
                << sweep[1] << "\n"
                << "let idn = -(i(vdn)[length(i(vdn))-1])\n"
                << "set pass_vthn = \"$&vthn\"\n"
                << "set pass_idn = \"$&idn\"\n"
                << "destroy all\n"
                << sweep[2] << "\n"
                << sweep[3] << "\n"
                << "let idp = i(vdp)[length(i(vdp))-1]\n"
                << "echo \"MAP pass=" << i << " factor=" << pass.factor << " sign=" << (pass.sign > 0 ? "+" : "")
                << pass.sign << " bench=" << mapping_bench_name(pass.bench) << " vthn=$pass_vthn idn=$pass_idn"
                << " delvto_n=$&rbd_" << nfet_id << " mulu0_n=$&rbm_" << nfet_id << " vthp=$&vthp idp=$&idp"
                << " delvto_p=$&rbd_" << pfet_id << " mulu0_p=$&rbm_" << pfet_id << "\"\n"
                << "destroy all\n";
    }
    control << "\necho \"approxeffort-complete passes=" << plan.size() << "\"\n"
            << "quit\n";
    return replace_control_block(with_bench_cell(threshold_deck, bench, netlist, cell), control.str());
}

std::vector<MappingPass> read_mapping_results(std::istream& in, const std::string& source) {
    const auto plan = mapping_plan();
    std::vector<MappingPass> passes;
    std::vector<std::string> messages;
    bool complete = false;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        const std::string where = source + ":" + std::to_string(number);
        if (line.rfind("approxeffort-complete", 0) == 0) {
            const auto count = field_number(parse_fields(line), "passes");
            if (complete || !count || *count != static_cast<double>(plan.size()))
                throw std::runtime_error(where + ": completion line does not match the bench's " +
                                         std::to_string(plan.size()) + " passes: " + line);
            complete = true;
            continue;
        }
        if (line.rfind("MAP ", 0) != 0) {
            if (lower_case(line).find("error") != std::string::npos) messages.push_back(line);
            continue;
        }
        if (complete) throw std::runtime_error(where + ": pass line after the completion line: " + line);

        // place in the plan
        const auto fields = parse_fields(line);
        const auto index = field_number(fields, "pass");
        const auto factor = field_number(fields, "factor");
        const auto sign = field_number(fields, "sign");
        const auto bench = fields.find("bench");
        if (!index || !factor || !sign || bench == fields.end())
            throw std::runtime_error(where + ": garbled pass line: " + line);
        const std::size_t next = passes.size();
        if (next >= plan.size())
            throw std::runtime_error(where + ": more pass lines than the bench's " + std::to_string(plan.size()) + ": " +
                                     line);
        const MappingPass& expected = plan[next];
        if (*index != static_cast<double>(next) || *factor != expected.factor || *sign != expected.sign ||
            bench->second != mapping_bench_name(expected.bench))
            throw std::runtime_error(where + ": pass " + std::to_string(next) + " (" + pass_label(expected) +
                                     ") is missing, repeated or out of order: " + line);

        // figures
        std::array<double, figure_keys.size()> values{};
        for (std::size_t k = 0; k < figure_keys.size(); ++k) {
            const auto value = field_number(fields, figure_keys[k]);
            if (!value)
                throw std::runtime_error(where + ": pass " + std::to_string(next) + " (" + pass_label(expected) +
                                         ") has no finite " + figure_keys[k] +
                                         (messages.empty() ? std::string() : " (" + messages.back() + ")") + ": " +
                                         line);
            values[k] = *value;
        }
        MappingPass pass = expected;
        pass.nfet = {values[0], values[1], values[2], values[3]};
        pass.pfet = {values[4], values[5], values[6], values[7]};
        passes.push_back(pass);
        messages.clear();
    }
    if (!complete) throw std::runtime_error(source + ": no completion line; the mapping bench must be rerun");
    if (passes.size() != plan.size())
        throw std::runtime_error(source + ": " + std::to_string(passes.size()) + " of the bench's " +
                                 std::to_string(plan.size()) + " passes");
    return passes;
}

}  // namespace approxeffort
