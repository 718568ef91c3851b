// ============================================================================
// arc_deck.cpp : arc bench decks over factor points, slews, loads
// ============================================================================
#include "common/text.hpp"
#include "spice/arc_deck.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>

namespace approxeffort {

namespace {

std::string node(const std::string& port) { return lower_case(port); }

}  // namespace

std::vector<std::string> gate_only_ports(const Subcircuit& cell) {
    std::vector<std::string> inputs;
    for (const auto& port : cell.ports) {
        bool gate = false, channel = false;
        for (const auto& device : cell.devices) {
            gate = gate || device.gate == port;
            channel = channel || device.drain == port || device.source == port;
        }
        if (gate && !channel) inputs.push_back(port);
    }
    return inputs;
}

void check_drive(const Subcircuit& cell, const std::string& related_pin, const std::map<std::string, bool>& side,
                 const std::string& output) {
    const auto inputs = gate_only_ports(cell);
    auto is_input = [&](const std::string& pin) { return std::find(inputs.begin(), inputs.end(), pin) != inputs.end(); };
    if (!is_input(related_pin)) throw std::runtime_error(cell.name + ": " + related_pin + " is no input of the cell");
    if (std::find(cell.ports.begin(), cell.ports.end(), output) == cell.ports.end() || is_input(output))
        throw std::runtime_error(cell.name + ": " + output + " is no output of the cell");
    for (const auto& [pin, level] : side) {
        (void)level;
        if (!is_input(pin) || pin == related_pin)
            throw std::runtime_error(cell.name + ": side input " + pin + " is no other input of the cell");
    }
    for (const auto& pin : inputs)
        if (pin != related_pin && !side.count(pin))
            throw std::runtime_error(cell.name + ": input " + pin + " is left undriven");
}

DeviceSetting device_setting(const FactorTable& table, const FactorPoint& point, Polarity polarity) {
    if (!(table.vth_n > 0.0) || !(table.vth_p < 0.0))
        throw std::runtime_error("factor table needs Vth,n > 0 and Vth,p < 0");
    DeviceSetting setting;
    if (polarity == Polarity::n) {
        setting.delvto_shift = point.coded[0] * table.range * table.vth_n;
        setting.mulu0 = 1.0 - point.coded[2] * table.range;
    } else {
        // A negative delvto makes the pfet threshold more negative, which is slow.
        setting.delvto_shift = -point.coded[1] * table.range * std::fabs(table.vth_p);
        setting.mulu0 = 1.0 - point.coded[3] * table.range;
    }
    return setting;
}

std::string factor_alter_lines(const std::string& path, const std::string& id, const DeviceSetting& setting) {
    return "alter " + path + "[delvto] = nom_" + id + " + " + format_number(setting.delvto_shift) + "\n" +
           "alter " + path + "[mulu0] = " + format_number(setting.mulu0) + "\n" +
           "let rbd_" + id + " = " + path + "[delvto]\n" +
           "let rbm_" + id + " = " + path + "[mulu0]\n";
}

std::string format_number(double value) {
    if (!std::isfinite(value)) throw std::runtime_error("non-finite number in a deck");
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

PassWindow pass_window(double slew_ns, double load_pf, const Conditions& conditions) {
    if (!(slew_ns > 0.0) || !(load_pf > 0.0)) throw std::runtime_error("slew and load must be positive");
    const double span = conditions.slew_upper - conditions.slew_lower;
    PassWindow window{};
    window.lead_s = 20e-12;
    window.ramp_s = slew_ns * 1e-9 / span;
    // Settling allows 100 kohm on the load, about six time constants of the
    // stacked pull-up of a21oi_1, so the output reaches its rail.
    const double load_f = load_pf * 1e-12;
    window.settle_first_s = 300e-12 + 100e3 * load_f;
    window.settle_second_s = window.settle_first_s;
    // The deck's tolerances (reltol 1e-6, chgtol 1e-17) set the step on the
    // edges, and the maximum step bounds it on the flat parts. The time-step
    // study measured 0.102 of the bound at 0.65 ns with 50 ps and, once each
    // edge ran on its own, 0.104 at 0.28 ns with 25 ps, so slews from 0.25 ns
    // get 10 ps. With these steps reltol 1e-5 still gave 0.103 at a cube point
    // (inv_1 rise transition at (1, 1, -1, -1), 0.162 ns, 3.57 fF), so reltol
    // is 1e-6, which holds every study figure within 0.022 of the bound.
    window.max_step_s = slew_ns < tightened_slew_ns ? 50e-12 : 10e-12;
    return window;
}

void EdgeTimes::validate() const {
    const std::pair<const char*, const Table2*> tables[] = {{"first edge end", &first_end_ns},
                                                            {"first transition", &first_transition_ns},
                                                            {"second edge end", &second_end_ns},
                                                            {"second transition", &second_transition_ns}};
    for (const auto& [name, table] : tables) {
        table->validate();
        if (table->grid != first_end_ns.grid) throw std::runtime_error(std::string("edge times: ") + name + " grid differs");
    }
    // An edge may end before the input's 50% crossing on a slow ramp, so only
    // the transitions must be positive.
    for (const Table2* table : {&first_transition_ns, &second_transition_ns})
        for (const auto& row : table->values)
            for (double value : row)
                if (!(value > 0.0)) throw std::runtime_error("edge times: a transition that is not positive");
}

PassWindow windowed_pass(double slew_ns, double load_pf, const EdgeTimes& edges, const Conditions& conditions) {
    PassWindow window = pass_window(slew_ns, load_pf, conditions);
    edges.validate();
    // Between index points the times are bilinear; an edge that ends before
    // its ramp does counts from the ramp's end. The tail scales with the
    // transition at the smallest slew, because a slow ramp stretches the
    // transition but not the output's own time constant.
    auto settle = [&](const Table2& end, const Table2& transition) {
        const double edge = window_edge_scale * end.at(slew_ns, load_pf) * 1e-9;
        const double past_ramp = std::max(edge - 0.5 * window.ramp_s, 0.0);
        const double tail = transition.at(transition.grid.slews_ns.front(), load_pf) * 1e-9;
        if (!(tail > 0.0)) throw std::runtime_error("edge times give no positive transition at this slew and load");
        return past_ramp + window_tail_scale * tail + window_margin_s;
    };
    window.settle_first_s = settle(edges.first_end_ns, edges.first_transition_ns);
    window.settle_second_s = settle(edges.second_end_ns, edges.second_transition_ns);
    return window;
}

std::map<std::string, std::string> deck_header(const DeckContext& context, const Conditions& conditions,
                                               const std::string& title) {
    return {{"TITLE", title},
            {"PROVENANCE", context.ngspice + ", kit models and netlist sha256 " + context.kit_digest},
            {"MODELS", ".lib \"" + context.models_lib + "\" " + context.section},
            {"NETLIST", ".include \"" + context.netlist + "\""},
            {"TEMP", format_number(conditions.temperature)}};
}

std::string device_path(const Device& device) {
    return "@m.xdut." + lower_case(device.name) + ".m" + lower_case(device.model);
}

std::string device_nominal_lines(const Subcircuit& cell) {
    std::ostringstream lines;
    for (const auto& device : cell.devices) {
        const std::string path = device_path(device);
        const std::string id = lower_case(device.name);
        lines << "let nom_" << id << " = " << path << "[delvto]\n"
              << "let nmu_" << id << " = " << path << "[mulu0]\n"
              << "echo \"NOM " << id << " " << (device.polarity == Polarity::n ? "n" : "p")
              << " delvto=$&nom_" << id << " mulu0=$&nmu_" << id << "\"\n";
    }
    return lines.str();
}

std::string device_alter_lines(const Subcircuit& cell, const FactorTable& factors, const FactorPoint& point) {
    std::string lines;
    for (const auto& device : cell.devices)
        lines += factor_alter_lines(device_path(device), lower_case(device.name),
                                    device_setting(factors, point, device.polarity));
    return lines;
}

std::string device_readback_fields(const Subcircuit& cell) {
    std::string fields;
    for (const auto& device : cell.devices) {
        const std::string id = lower_case(device.name);
        fields += " " + id + "=$&rbd_" + id + ",$&rbm_" + id;
    }
    return fields;
}

std::string fill_template(const std::string& template_text, const std::map<std::string, std::string>& values) {
    std::string text = template_text;
    for (const auto& [key, value] : values) {
        const std::string marker = "{{" + key + "}}";
        const auto first = text.find(marker);
        if (first == std::string::npos) throw std::runtime_error("deck template has no " + marker);
        for (auto at = first; at != std::string::npos; at = text.find(marker, at + value.size()))
            text.replace(at, marker.size(), value);
    }
    const auto left = text.find("{{");
    if (left != std::string::npos)
        throw std::runtime_error("deck template key left unfilled: " + text.substr(left, text.find("}}", left) - left + 2));
    return text;
}

std::size_t pass_count(const ArcBench& bench) {
    return bench.points.size() * bench.slews_ns.size() * bench.loads_pf.size();
}

const ArcBench* block_of_other_bench(const std::vector<ArcBench>& blocks) {
    for (const ArcBench& block : blocks) {
        const ArcBench& first = blocks.front();
        if (block.cell != first.cell || block.label != first.label || block.related_pin != first.related_pin ||
            block.output != first.output || block.positive != first.positive || block.side != first.side)
            return &block;
    }
    return nullptr;
}

std::string write_arc_deck(const std::string& template_text, const Subcircuit& cell, const ArcBench& bench,
                           const FactorTable& factors, const DeckContext& context, const Conditions& conditions) {
    return write_arc_deck(template_text, cell, std::vector<ArcBench>{bench}, factors, context, conditions);
}

std::string write_arc_deck(const std::string& template_text, const Subcircuit& cell,
                           const std::vector<ArcBench>& blocks, const FactorTable& factors,
                           const DeckContext& context, const Conditions& conditions) {
    if (blocks.empty()) throw std::runtime_error("arc deck has no blocks");
    const ArcBench& bench = blocks.front();
    for (const ArcBench& block : blocks) {
        if (block.points.empty() || block.slews_ns.empty() || block.loads_pf.empty())
            throw std::runtime_error("arc bench " + block.label + " has no points, slews or loads");
        if (!(std::isfinite(block.fixed_settle_scale) && block.fixed_settle_scale >= 1.0))
            throw std::runtime_error("arc bench " + block.label + " has a fixed settle scale below 1");
        if (block.max_step_s && !(std::isfinite(*block.max_step_s) && *block.max_step_s > 0.0))
            throw std::runtime_error("arc bench " + block.label + " has a maximum step that is not a positive time");
    }
    if (const ArcBench* other = block_of_other_bench(blocks))
        throw std::runtime_error("arc deck " + bench.label + " mixes blocks of another group or state (" +
                                 other->label + ")");
    const double vdd = conditions.vdd;

    // sources and instance
    std::ostringstream sources;
    sources << "vpwr vpwr 0 " << format_number(vdd) << "\n"
            << "vpb vpb 0 " << format_number(vdd) << "\n"
            << "vgnd vgnd 0 0\n"
            << "vnb vnb 0 0\n"
            << "vin " << node(bench.related_pin) << " 0 pwl(0 0 1e-9 0)\n";
    for (const auto& [pin, level] : bench.side)
        sources << "vside_" << node(pin) << " " << node(pin) << " 0 " << (level ? format_number(vdd) : "0") << "\n";
    check_drive(cell, bench.related_pin, bench.side, bench.output);
    std::ostringstream instance;
    instance << "xdut";
    for (const auto& port : cell.ports) instance << " " << node(port);
    instance << " " << cell.name << "\n";
    instance << "cload " << node(bench.output) << " 0 1e-15";

    // passes
    const std::string in = node(bench.related_pin);
    const std::string out = node(bench.output);
    const double mid = conditions.delay_threshold * vdd;
    const double low = conditions.slew_lower * vdd;
    const double high = conditions.slew_upper * vdd;
    const double first_rail = bench.positive ? vdd : 0.0;
    const double second_rail = bench.positive ? 0.0 : vdd;
    std::ostringstream passes;
    int pass = 0;
    std::size_t p = 0;
    for (const ArcBench& block : blocks)
    for (std::size_t k = 0; k < block.points.size(); ++k, ++p) {
        const FactorPoint& point = block.points[k];
        passes << "* design point " << p << " coded";
        for (double x : point.coded) passes << " " << format_number(x);
        passes << "\n"
               << device_alter_lines(cell, factors, point)
               << "echo \"RB point=" << p << device_readback_fields(cell) << "\"\n";

        for (double slew : block.slews_ns) {
            for (double load : block.loads_pf) {
                PassWindow window = block.edges ? windowed_pass(slew, load, *block.edges, conditions)
                                                : pass_window(slew, load, conditions);
                if (!block.edges) {
                    window.settle_first_s *= block.fixed_settle_scale;
                    window.settle_second_s *= block.fixed_settle_scale;
                }
                // Without tmax, ngspice bounds its step by the smaller of tstep
                // and a fiftieth of the stop time, so tstep alone sets it.
                if (block.max_step_s) window.max_step_s = *block.max_step_s;
                const std::string v = format_number(vdd);
                const std::string lead = format_number(window.edge_start());
                const std::string ramp_end = format_number(window.edge_end());
                const std::string step = format_number(window.max_step_s);
                const std::string place = "pass=" + std::to_string(pass) + " point=" + std::to_string(p) +
                                          " slew_ns=" + format_number(slew) + " load_pf=" + format_number(load);
                // Each input edge runs as its own transient from the DC state
                // before it, because an internal stack node left by an earlier
                // edge relaxes over nanoseconds and moves the next delay.
                passes << "alter vin pwl = [ 0 0 " << lead << " 0 " << ramp_end << " " << v << " "
                       << format_number(window.first_stop()) << " " << v << " ]\n"
                       << "alter @cload[capacitance] = " << format_number(load * 1e-12) << "\n"
                       << "tran " << step << " " << format_number(window.first_stop()) << "\n"
                       << "let np1 = length(time)\n"
                       << "let tend1 = time[np1-1]\n"
                       << "meas tran vs0 find v(" << out << ") at=" << lead << "\n"
                       << "meas tran vs1 find v(" << out << ") at=" << format_number(window.first_stop() - window.max_step_s) << "\n"
                       << "meas tran ti1 when v(" << in << ")=" << format_number(mid) << " rise=1\n"
                       << "meas tran to1 when v(" << out << ")=" << format_number(mid) << " cross=1\n"
                       << "meas tran lo1 when v(" << out << ")=" << format_number(low) << " cross=1\n"
                       << "meas tran hi1 when v(" << out << ")=" << format_number(high) << " cross=1\n"
                       << "let dl1 = to1 - ti1\n"
                       << "let tr1 = abs(hi1 - lo1)\n"
                       << "let rbc1 = @cload[capacitance]\n"
                       << "let rbw1 = @vin[pwl]\n"
                       << "let rbr = rbw1[4] - rbw1[2]\n"
                       << "echo \"EDGE " << place << " tstop1=" << format_number(window.first_stop())
                       << " np1=$&np1 tend1=$&tend1 vs0=$&vs0 vs1=$&vs1 ti1=$&ti1 to1=$&to1 lo1=$&lo1 hi1=$&hi1"
                       << " dl1=$&dl1 tr1=$&tr1 rb_load1=$&rbc1 rb_rise=$&rbr\"\n"
                       << "destroy all\n"
                       << "alter vin pwl = [ 0 " << v << " " << lead << " " << v << " " << ramp_end << " 0 "
                       << format_number(window.second_stop()) << " 0 ]\n"
                       << "tran " << step << " " << format_number(window.second_stop()) << "\n"
                       << "let np = length(time)\n"
                       << "let tend = time[np-1]\n"
                       << "meas tran vs2 find v(" << out << ") at=" << format_number(window.second_stop() - window.max_step_s) << "\n"
                       << "meas tran ti2 when v(" << in << ")=" << format_number(mid) << " fall=1\n"
                       << "meas tran to2 when v(" << out << ")=" << format_number(mid) << " cross=1\n"
                       << "meas tran lo2 when v(" << out << ")=" << format_number(low) << " cross=1\n"
                       << "meas tran hi2 when v(" << out << ")=" << format_number(high) << " cross=1\n"
                       << "let dl2 = to2 - ti2\n"
                       << "let tr2 = abs(hi2 - lo2)\n"
                       << "let rbc = @cload[capacitance]\n"
                       << "let rbw = @vin[pwl]\n"
                       << "let rbf = rbw[4] - rbw[2]\n"
                       << "echo \"ROW " << place << " tstop=" << format_number(window.second_stop())
                       << " first_rail=" << format_number(first_rail) << " second_rail=" << format_number(second_rail)
                       << " np=$&np tend=$&tend vs2=$&vs2 ti2=$&ti2 to2=$&to2 lo2=$&lo2 hi2=$&hi2"
                       << " dl2=$&dl2 tr2=$&tr2 rb_load=$&rbc rb_fall=$&rbf\"\n"
                       << "destroy all\n";
                ++pass;
            }
        }
    }

    std::ostringstream title;
    title << bench.cell << " " << bench.label;
    auto fields = deck_header(context, conditions, title.str());
    fields.insert({{"SOURCES", sources.str()},
                   {"INSTANCE", instance.str()},
                   {"NOMINALS", device_nominal_lines(cell)},
                   {"PASSES", passes.str()},
                   {"PASS_COUNT", std::to_string(pass)}});
    return fill_template(template_text, fields);
}

std::vector<std::vector<DeckPart>> split_deck(const std::vector<ArcBench>& blocks, std::size_t max_passes) {
    if (max_passes == 0) throw std::runtime_error("a deck must hold at least one pass");
    std::vector<std::vector<DeckPart>> decks(1);
    std::size_t room = max_passes;
    auto next_deck = [&]() {
        decks.emplace_back();
        room = max_passes;
    };
    for (std::size_t b = 0; b < blocks.size(); ++b) {
        const ArcBench& block = blocks[b];
        if (pass_count(block) == 0) throw std::runtime_error("arc bench " + block.label + " has no passes");
        const std::size_t loads = block.loads_pf.size();
        const std::size_t per_point = block.slews_ns.size() * loads;
        if (loads > max_passes)
            throw std::runtime_error("arc bench " + block.label + " has more loads than a deck holds passes");

        // whole points while they fit, then the slews of one point
        std::size_t point = 0;
        while (point < block.points.size()) {
            if (room < loads) next_deck();
            DeckPart part{b, block};
            if (room >= per_point) {
                const std::size_t count = std::min(room / per_point, block.points.size() - point);
                part.bench.points.assign(block.points.begin() + static_cast<long>(point),
                                         block.points.begin() + static_cast<long>(point + count));
                point += count;
                room -= count * per_point;
                decks.back().push_back(part);
                continue;
            }
            part.bench.points = {block.points[point]};
            std::size_t slew = 0;
            while (slew < block.slews_ns.size()) {
                if (room < loads) next_deck();
                const std::size_t count = std::min(room / loads, block.slews_ns.size() - slew);
                DeckPart rows = part;
                rows.bench.slews_ns.assign(block.slews_ns.begin() + static_cast<long>(slew),
                                           block.slews_ns.begin() + static_cast<long>(slew + count));
                slew += count;
                room -= count * loads;
                decks.back().push_back(rows);
            }
            ++point;
        }
    }
    if (decks.back().empty()) decks.pop_back();
    return decks;
}

}  // namespace approxeffort
