// ============================================================================
// mapping_deck.cpp : factor mapping bench on the threshold devices
// ============================================================================
#include "spice/mapping_deck.hpp"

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

// reference rule, written apart from device_setting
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

std::string reference_lines(const std::string& path, const std::string& id, double shift, double mulu0) {
    std::ostringstream text;
    text << "alter " << path << "[delvto] = nom_" << id << " + " << format_number(shift) << "\n"
         << "alter " << path << "[mulu0] = " << format_number(mulu0) << "\n"
         << "let rbd_" << id << " = " << path << "[delvto]\n"
         << "let rbm_" << id << " = " << path << "[mulu0]\n";
    return text.str();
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

std::string write_mapping_deck(const std::string& vth_template, const ThresholdBench& bench,
                               const FactorTable& table, const DeckContext& context, const Conditions& conditions) {
    const std::string threshold_deck = write_vth_deck(vth_template, bench, context, conditions);
    const std::array<std::string, 4> sweep = sweep_lines(threshold_deck);
    const auto plan = mapping_plan();

    std::ostringstream control;
    control << "set noaskquit\n"
            << "set numdgt=10\n\n"
            << "* kit threshold shift of each device\n"
            << "let nom_xn = " << mapping_nfet_path << "[delvto]\n"
            << "let nom_xp = " << mapping_pfet_path << "[delvto]\n";

    for (std::size_t i = 0; i < plan.size(); ++i) {
        const MappingPass& pass = plan[i];
        control << "\n* pass " << i << " " << pass_label(pass) << "\n";

        // alter lines of both devices
        if (pass.bench == MappingBench::product) {
            FactorPoint point;
            point.coded[static_cast<std::size_t>(pass.factor - 1)] = pass.sign;
            control << factor_alter_lines(mapping_nfet_path, "xn", device_setting(table, point, Polarity::n))
                    << factor_alter_lines(mapping_pfet_path, "xp", device_setting(table, point, Polarity::p));
        } else {
            const ReferenceValues values = reference_values(table, pass.factor, pass.sign);
            control << reference_lines(mapping_nfet_path, "xn", values.shift_n, values.mulu0_n)
                    << reference_lines(mapping_pfet_path, "xp", values.shift_p, values.mulu0_p);
        }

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
                << pass.sign << " bench=" << mapping_bench_name(pass.bench)
                << " vthn=$pass_vthn idn=$pass_idn delvto_n=$&rbd_xn mulu0_n=$&rbm_xn"
                << " vthp=$&vthp idp=$&idp delvto_p=$&rbd_xp mulu0_p=$&rbm_xp\"\n"
                << "destroy all\n";
    }
    control << "\necho \"approxeffort-complete passes=" << plan.size() << "\"\n"
            << "quit\n";
    return replace_control_block(threshold_deck, control.str());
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
