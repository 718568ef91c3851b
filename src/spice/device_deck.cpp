// ============================================================================
// device_deck.cpp : threshold and pin capacitance benches
// ============================================================================
#include "common/text.hpp"
#include "spice/device_deck.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "spice/results.hpp"

namespace approxeffort {

std::string write_vth_deck(const std::string& template_text, const ThresholdBench& bench, const DeckContext& context,
                           const Conditions& conditions) {
    const double nfet_current = bench.current_per_square * bench.nfet_width_um / bench.nfet_length_um;
    const double pfet_current = bench.current_per_square * bench.pfet_width_um / bench.pfet_length_um;
    std::ostringstream provenance;
    provenance << context.ngspice << ", kit models sha256 " << context.kit_digest;
    // Drain current flows out of the positive terminal of the nfet's drain source.
    return fill_template(template_text, {
        {"TITLE", "nfet_01v8 and pfet_01v8_hvt thresholds"},
        {"PROVENANCE", provenance.str()},
        {"MODELS", ".lib \"" + context.models_lib + "\" " + context.section},
        {"TEMP", format_number(conditions.temperature)},
        {"WN", format_number(bench.nfet_width_um)},
        {"LN", format_number(bench.nfet_length_um)},
        {"WP", format_number(bench.pfet_width_um)},
        {"LP", format_number(bench.pfet_length_um)},
        {"IN_TARGET", format_number(-nfet_current)},
        {"IP_TARGET", format_number(pfet_current)},
        {"IN_CURRENT", format_number(nfet_current)},
        {"IP_CURRENT", format_number(pfet_current)},
    });
}

FactorTable read_vth_results(std::istream& in, const std::string& source) {
    std::optional<double> vth_n, vth_p;
    bool complete = false;
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("approxeffort-complete", 0) == 0) {
            const auto passes = field_number(parse_fields(line), "passes");
            if (!passes || *passes != 2.0) throw std::runtime_error(source + ": completion line does not match the bench");
            complete = true;
        }
        if (line.rfind("VTH ", 0) != 0) continue;
        const auto fields = parse_fields(line);
        const auto device = fields.find("device");
        const auto value = field_number(fields, "vth");
        if (device == fields.end() || !value)
            throw std::runtime_error(source + ": threshold measure failed: " + line);
        std::optional<double>* slot = device->second == "nfet_01v8"       ? &vth_n
                                      : device->second == "pfet_01v8_hvt" ? &vth_p
                                                                          : nullptr;
        if (!slot) throw std::runtime_error(source + ": threshold of an unknown device: " + line);
        if (*slot) throw std::runtime_error(source + ": threshold of " + device->second + " given twice");
        *slot = value;
    }
    if (!complete) throw std::runtime_error(source + ": no completion line; the device bench must be rerun");
    if (!vth_n || !vth_p) throw std::runtime_error(source + ": a device threshold is missing");
    if (!(*vth_n > 0.0) || !(*vth_p < 0.0))
        throw std::runtime_error(source + ": thresholds have the wrong sign");
    FactorTable table;
    table.vth_n = *vth_n;
    table.vth_p = *vth_p;
    return table;
}

void check_factor_table(const FactorTable& committed, const FactorTable& measured, double tolerance_volts) {
    for (const double value : {committed.vth_n, committed.vth_p, measured.vth_n, measured.vth_p})
        if (!std::isfinite(value)) throw std::runtime_error("factor table holds a threshold that is not a number");
    if (std::fabs(committed.vth_n - measured.vth_n) <= tolerance_volts &&
        std::fabs(committed.vth_p - measured.vth_p) <= tolerance_volts)
        return;
    char text[256];
    std::snprintf(text, sizeof text,
                  "committed factor table (Vth,n %.6f V, Vth,p %.6f V) differs from the device bench (%.6f V, %.6f V) by "
                  "more than %.1f mV; rerun approxeffort factors --write",
                  committed.vth_n, committed.vth_p, measured.vth_n, measured.vth_p, tolerance_volts * 1e3);
    throw std::runtime_error(text);
}

std::string write_pincap_deck(const std::string& template_text, const Subcircuit& cell, const PinCapBench& bench,
                              const DeckContext& context, const Conditions& conditions) {
    if (bench.cases.empty()) throw std::runtime_error("pin capacitance bench of " + bench.cell + " has no pins");
    const double vdd = conditions.vdd;
    const std::string v = format_number(vdd);

    std::ostringstream sources;
    sources << "vpwr vpwr 0 " << v << "\n"
            << "vpb vpb 0 " << v << "\n"
            << "vgnd vgnd 0 0\n"
            << "vnb vnb 0 0\n";
    for (const auto& pin : bench.inputs) sources << "vp_" << lower_case(pin) << " " << lower_case(pin) << " 0 pwl(0 0 1e-9 0)\n";
    std::ostringstream instance;
    instance << "xdut";
    for (const auto& port : cell.ports) instance << " " << lower_case(port);
    instance << " " << cell.name << "\n";
    instance << "cload " << lower_case(bench.output) << " 0 " << format_number(bench.load_pf * 1e-12);

    const PassWindow window = pass_window(bench.slew_ns, bench.load_pf, conditions);
    std::ostringstream passes;
    int pass = 0;
    for (const auto& pin_case : bench.cases) {
        for (const auto& pin : bench.inputs) {
            if (pin == pin_case.pin) {
                passes << "alter vp_" << lower_case(pin) << " pwl = [ 0 0 " << format_number(window.rise_start()) << " 0 "
                       << format_number(window.rise_end()) << " " << v << " " << format_number(window.fall_start())
                       << " " << v << " " << format_number(window.fall_end()) << " 0 "
                       << format_number(window.stop()) << " 0 ]\n";
                continue;
            }
            const auto level = pin_case.side.find(pin);
            if (level == pin_case.side.end())
                throw std::runtime_error("pin capacitance case " + pin_case.pin + " leaves input " + pin + " undriven");
            const std::string value = level->second ? v : "0";
            passes << "alter vp_" << lower_case(pin) << " pwl = [ 0 " << value << " " << format_number(window.stop())
                   << " " << value << " ]\n";
        }
        const std::string source = "vp_" + lower_case(pin_case.pin);
        passes << "tran " << format_number(window.max_step_s) << " " << format_number(window.stop()) << "\n"
               << "let np = length(time)\n"
               << "let tend = time[np-1]\n"
               << "meas tran qr integ i(" << source << ") from=0 to=" << format_number(window.fall_start()) << "\n"
               << "meas tran qf integ i(" << source << ") from=" << format_number(window.fall_start())
               << " to=" << format_number(window.stop()) << "\n"
               << "echo \"PINCAP pass=" << pass << " pin=" << pin_case.pin << " tstop=" << format_number(window.stop())
               << " np=$&np tend=$&tend qr=$&qr qf=$&qf\"\n"
               << "destroy all\n";
        ++pass;
    }
    auto fields = deck_header(context, conditions, bench.cell);
    fields.insert({{"SOURCES", sources.str()},
                   {"INSTANCE", instance.str()},
                   {"PASSES", passes.str()},
                   {"PASS_COUNT", std::to_string(pass)}});
    return fill_template(template_text, fields);
}

std::map<std::string, PinCapacitance> read_pincap_results(std::istream& in, const std::string& source,
                                                          const PinCapBench& bench, const Conditions& conditions) {
    std::map<std::string, PinCapacitance> result;
    bool complete = false;
    std::string line;
    std::vector<std::string> messages;
    while (std::getline(in, line)) {
        if (line.rfind("approxeffort-complete", 0) == 0) {
            const auto passes = field_number(parse_fields(line), "passes");
            if (!passes || static_cast<std::size_t>(*passes) != bench.cases.size())
                throw std::runtime_error(source + ": completion line does not match the bench");
            complete = true;
            continue;
        }
        if (line.rfind("PINCAP ", 0) != 0) {
            const std::string low = lower_case(line);
            if (low.find("error") != std::string::npos || low.find("abort") != std::string::npos) messages.push_back(line);
            continue;
        }
        const auto fields = parse_fields(line);
        const auto pin = fields.find("pin");
        const auto points = field_number(fields, "np");
        const auto end = field_number(fields, "tend");
        const auto stop = field_number(fields, "tstop");
        const auto charge_rise = field_number(fields, "qr");
        const auto charge_fall = field_number(fields, "qf");
        std::string context = messages.empty() ? std::string() : " (" + messages.back() + ")";
        messages.clear();
        if (pin == fields.end()) throw std::runtime_error(source + ": garbled pin capacitance line: " + line);
        if (result.count(pin->second)) throw std::runtime_error(source + ": pin " + pin->second + " measured twice");
        const auto pass = field_number(fields, "pass");
        const std::size_t index = result.size();
        if (!pass || *pass != static_cast<double>(index) || index >= bench.cases.size() ||
            bench.cases[index].pin != pin->second)
            throw std::runtime_error(source + ": pin capacitance pass out of order or not in the bench: " + line);
        if (!points || *points < 2 || !end || !stop || std::fabs(*end - *stop) > 1e-5 * *stop)
            throw std::runtime_error(source + ": transient of pin " + pin->second + " incomplete" + context);
        if (!charge_rise || !charge_fall || *charge_rise == 0.0 || *charge_fall == 0.0)
            throw std::runtime_error(source + ": charge measure of pin " + pin->second + " failed" + context);
        // The source delivers the gate charge, so its current is negative on the rising edge.
        PinCapacitance capacitance;
        capacitance.rise = Capacitance::farads(-*charge_rise / conditions.vdd);
        capacitance.fall = Capacitance::farads(*charge_fall / conditions.vdd);
        if (!(capacitance.rise.in_farads() > 0.0) || !(capacitance.fall.in_farads() > 0.0))
            throw std::runtime_error(source + ": pin " + pin->second + " charge has the wrong sign");
        if (!result.emplace(pin->second, capacitance).second)
            throw std::runtime_error(source + ": pin " + pin->second + " measured twice");
    }
    if (!complete) throw std::runtime_error(source + ": no completion line; the bench must be rerun");
    for (const auto& pin_case : bench.cases)
        if (!result.count(pin_case.pin)) throw std::runtime_error(source + ": pin " + pin_case.pin + " not measured");
    return result;
}

}  // namespace approxeffort
