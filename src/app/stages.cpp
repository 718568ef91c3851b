// ============================================================================
// stages.cpp : the steps of one cell's characterisation
// ============================================================================
#include "app/stages.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cell/recognise.hpp"
#include "fit/index_points.hpp"
#include "fit/logical_effort.hpp"
#include "fit/states.hpp"
#include "fit/table.hpp"
#include "liberty/header.hpp"
#include "liberty/lef.hpp"
#include "liberty/merge.hpp"
#include "liberty/writer.hpp"
#include "spice/cache.hpp"
#include "spice/device_deck.hpp"
#include "spice/results.hpp"
#include "spice/sweep_plan.hpp"

namespace approxeffort {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// ----------------------------------------------------------------------------
// shared helpers
// ----------------------------------------------------------------------------

std::string group_label(const TimingGroup& group) {
    return group.related_pin + "->" + group.output + " " + sense_name(group.sense);
}

std::string state_label(const SideState& state) {
    std::string label;
    for (const auto& [pin, level] : state.inputs) label += (label.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return label.empty() ? "none" : label;
}

Recognition load_recognition(const Workspace& ws, const std::string& cell) {
    return recognition_from_json(ws.read_json(ws.work(cell) + "/recognition.json"));
}

FactorTable load_factors(const Workspace& ws) {
    return factor_table_from_json(ws.read_json(ws.build + "/work/factors.json"));
}

ArcBench make_bench(const std::string& cell, const TimingGroup& group, const SideState& state) {
    ArcBench bench;
    bench.cell = cell;
    bench.label = group_label(group) + " [" + state_label(state) + "]";
    bench.related_pin = group.related_pin;
    bench.output = group.output;
    bench.positive = group.sense == Sense::positive_unate;
    bench.side = state.inputs;
    return bench;
}

json grid_json(const Grid& grid) { return {{"slews_ns", grid.slews_ns}, {"loads_pf", grid.loads_pf}}; }

Grid grid_from(const json& value) {
    Grid grid;
    grid.slews_ns = value.at("slews_ns").get<std::vector<double>>();
    grid.loads_pf = value.at("loads_pf").get<std::vector<double>>();
    validate_grid(grid);
    return grid;
}

std::size_t position(const std::vector<double>& axis, double value) {
    for (std::size_t i = 0; i < axis.size(); ++i)
        if (same_value(axis[i], value)) return i;
    throw std::runtime_error("value " + std::to_string(value) + " is not on the axis");
}

Table2 empty_table(const Grid& grid) {
    Table2 table;
    table.grid = grid;
    table.values.assign(grid.slews_ns.size(), std::vector<double>(grid.loads_pf.size(), std::nan("")));
    return table;
}

StateResult empty_state(const Grid& grid, const std::string& label) {
    StateResult state;
    state.label = label;
    state.rise = {empty_table(grid), empty_table(grid)};
    state.fall = {empty_table(grid), empty_table(grid)};
    return state;
}

// Fills one state's tables, in ns, from every deck that covers the grid; a
// failed row at a needed point stops with the deck and the row.
void fill_state(const Workspace& ws, const Subcircuit& sub, const ArcBench& base, const FactorTable& factors,
                const json& decks, int group_index, int state_index, StateResult& state, int design_point) {
    const Grid& grid = state.rise.delay.grid;
    for (const auto& deck : decks) {
        if (deck.at("group").get<int>() != group_index || deck.at("state").get<int>() != state_index) continue;
        ArcBench bench = base;
        bench.slews_ns = deck.at("slews_ns").get<std::vector<double>>();
        bench.loads_pf = deck.at("loads_pf").get<std::vector<double>>();
        bench.points.clear();
        for (const auto& point : deck.at("points")) bench.points.push_back({point.get<std::array<double, 4>>()});
        const std::string hash = deck.at("hash").get<std::string>();
        const ArcResults results = read_arc_results_file(ws.results(hash), sub, bench, factors, ws.conditions);
        for (const auto& row : results.rows) {
            if (design_point >= 0 && row.point != design_point) continue;
            bool needed = false;
            std::size_t i = 0, j = 0;
            for (i = 0; i < grid.slews_ns.size() && !needed; ++i)
                if (same_value(grid.slews_ns[i], row.slew_ns)) {
                    for (j = 0; j < grid.loads_pf.size(); ++j)
                        if (same_value(grid.loads_pf[j], row.load_pf)) {
                            needed = true;
                            break;
                        }
                    if (needed) break;
                }
            if (!needed) continue;
            if (!row.ok) {
                std::string messages;
                for (const auto& message : row.messages) messages += "\n    " + message;
                throw std::runtime_error("deck " + hash + " (" + base.label + ") pass " + std::to_string(row.pass) +
                                         " at " + std::to_string(row.slew_ns) + " ns, " +
                                         std::to_string(row.load_pf) + " pF failed: " + row.failure + messages);
            }
            state.rise.delay.values[i][j] = row.rise_delay_s * 1e9;
            state.rise.transition.values[i][j] = row.rise_transition_s * 1e9;
            state.fall.delay.values[i][j] = row.fall_delay_s * 1e9;
            state.fall.transition.values[i][j] = row.fall_transition_s * 1e9;
        }
    }
    for (const EdgeTables* edge : {&state.rise, &state.fall})
        for (const Table2* table : {&edge->delay, &edge->transition})
            for (const auto& row : table->values)
                for (double value : row)
                    if (std::isnan(value)) throw std::runtime_error("state " + state.label + " lacks a point of its grid");
}

Table2 pick(const Table2& refined, const Grid& index) {
    Table2 table = empty_table(index);
    for (std::size_t i = 0; i < index.slews_ns.size(); ++i)
        for (std::size_t j = 0; j < index.loads_pf.size(); ++j)
            table.values[i][j] = refined.values[position(refined.grid.slews_ns, index.slews_ns[i])]
                                               [position(refined.grid.loads_pf, index.loads_pf[j])];
    return table;
}

Grid refined_grid(const Grid& index) { return {refine_axis(index.slews_ns), refine_axis(index.loads_pf)}; }

std::string format(const char* pattern, double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

std::vector<std::array<double, 4>> axial_design() {
    std::vector<std::array<double, 4>> points{{0, 0, 0, 0}};
    for (int factor = 0; factor < 4; ++factor)
        for (double level : {1.0, -1.0}) {
            std::array<double, 4> point{0, 0, 0, 0};
            point[factor] = level;
            points.push_back(point);
        }
    return points;
}

// The axial design of this phase runs at the first, middle and last index
// point of each axis, enough for the factor-effect report.
Grid design_grid(const Grid& index) {
    auto three = [](const std::vector<double>& axis) {
        return std::vector<double>{axis.front(), axis[axis.size() / 2], axis.back()};
    };
    return {three(index.slews_ns), three(index.loads_pf)};
}

const char* edge_of(const std::string& table) { return table.find("rise") != std::string::npos ? "rise" : "fall"; }

const char* quantity_of(const std::string& table) {
    return table.find("transition") != std::string::npos ? "transition" : "delay";
}

// keys of signoff/pending rows that start with prefix
std::set<std::string> pending_keys(const std::string& path, const std::string& prefix) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::set<std::string> keys;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string key;
        if (words >> key && key.rfind(prefix, 0) == 0) keys.insert(key);
    }
    return keys;
}

json table_json(const Table2& table) { return {{"grid", grid_json(table.grid)}, {"values_ns", table.values}}; }

Table2 table_from(const json& value) {
    Table2 table;
    table.grid = grid_from(value.at("grid"));
    table.values = value.at("values_ns").get<std::vector<std::vector<double>>>();
    table.validate();
    return table;
}

}  // namespace

// ----------------------------------------------------------------------------
// recognition
// ----------------------------------------------------------------------------

void stage_truth(const Workspace& ws, const std::string& cell) {
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const PortClasses ports = classify_ports(sub);
    const std::string hash = ws.emit_deck(write_truth_deck(ws.deck_template("truth.sp"), sub, ports, ws.kit));
    ws.write_runs(ws.work(cell) + "/truth.runs", {hash});
}

void stage_recognise(const Workspace& ws, const std::string& cell) {
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const PortClasses ports = classify_ports(sub);
    const auto runs = ws.read_runs(ws.work(cell) + "/truth.runs");
    std::ifstream in(ws.results(runs.at(0)));
    if (!in) throw std::runtime_error("truth table of " + cell + " has not been run");
    const TruthTable table = read_truth_results(in, ports);
    const Recognition recognition = recognise(cell, ports, table);
    json value = to_json(recognition);
    value["run"] = runs.at(0);
    ws.write_json(ws.work(cell) + "/recognition.json", value);
    int states = 0;
    for (const auto& group : recognition.groups) states += static_cast<int>(group.states.size());
    std::cout << cell << ": " << recognition.arcs << " arcs, " << recognition.groups.size() << " timing groups, "
              << states << " side states\n";
    for (const auto& [output, function] : recognition.functions) std::cout << "  " << output << " = " << function << "\n";
}

// ----------------------------------------------------------------------------
// device bench
// ----------------------------------------------------------------------------

void stage_vth(const Workspace& ws) {
    const std::string hash =
        ws.emit_deck(write_vth_deck(ws.deck_template("vth.sp"), ThresholdBench{}, ws.deck_context(), ws.conditions));
    ws.write_runs(ws.build + "/work/vth.runs", {hash});
}

void stage_factors(const Workspace& ws, const std::string& committed, bool write) {
    const auto runs = ws.read_runs(ws.build + "/work/vth.runs");
    std::ifstream in(ws.results(runs.at(0)));
    if (!in) throw std::runtime_error("device bench has not been run");
    FactorTable measured = read_vth_results(in, ws.results(runs.at(0)));
    measured.run = runs.at(0);
    if (write) {
        json value = factor_table_to_json(measured);
        value["generated_by"] = "approxeffort factors --write (decks/vth.sp, constant current 100 nA x W/L at |Vds| 0.1 V)";
        value["ngspice"] = ws.deck_context().ngspice;
        value["kit_digest"] = ws.deck_context().kit_digest;
        ws.write_json(committed, value);
    }
    const FactorTable table = factor_table_from_json(ws.read_json(committed));
    // The committed table sets the deck values; a fresh measurement must agree with it.
    check_factor_table(table, measured);
    ws.write_json(ws.build + "/work/factors.json", factor_table_to_json(table));
    std::cout << "Vth,n " << format("%.4f", table.vth_n) << " V, Vth,p " << format("%.4f", table.vth_p)
              << " V (run " << table.run << ")\n";
}

// ----------------------------------------------------------------------------
// pin capacitance
// ----------------------------------------------------------------------------

namespace {

PinCapBench pincap_bench(const Workspace& ws, const std::string& cell, const Recognition& recognition) {
    PinCapBench bench;
    bench.cell = cell;
    bench.inputs = recognition.ports.inputs;
    for (const auto& pin : recognition.ports.inputs) {
        const auto group = std::find_if(recognition.groups.begin(), recognition.groups.end(),
                                        [&](const TimingGroup& g) { return g.related_pin == pin; });
        if (group == recognition.groups.end() || group->states.empty())
            throw std::runtime_error(cell + ": input " + pin + " has no timing group");
        bench.cases.push_back({pin, group->states.front().inputs});
        bench.output = group->output;
    }
    const CellIndex index = read_cell_index(ws.kit.liberty_tt, cell, bench.output);
    bench.slew_ns = index.slews_ns.front();
    bench.load_pf = index.loads_pf.front();
    return bench;
}

}  // namespace

void stage_pincap(const Workspace& ws, const std::string& cell) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const PinCapBench bench = pincap_bench(ws, cell, recognition);
    const std::string hash =
        ws.emit_deck(write_pincap_deck(ws.deck_template("pincap.sp"), sub, bench, ws.deck_context(), ws.conditions));
    ws.write_runs(ws.work(cell) + "/pincap.runs", {hash});
}

// ----------------------------------------------------------------------------
// nominal sweep and index points
// ----------------------------------------------------------------------------

bool stage_sweep(const Workspace& ws, const std::string& cell, int max_rounds) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const std::string path = ws.work(cell) + "/sweep.json";
    json sweep;
    if (fs::exists(path)) {
        sweep = ws.read_json(path);
    } else {
        sweep["decks"] = json::array();
        sweep["groups"] = json::array();
        for (const auto& group : recognition.groups) {
            const CellIndex kit_index = read_cell_index(ws.kit.liberty_tt, cell, group.output);
            const Grid grid{kit_index.slews_ns, kit_index.loads_pf};
            sweep["groups"].push_back({{"label", group_label(group)},
                                       {"kit_index", grid_json(grid)},
                                       {"index", grid_json(grid)},
                                       {"rounds", json::array()},
                                       {"settled", false}});
        }
    }
    const json nominal_point = json::array({json::array({0, 0, 0, 0})});

    std::vector<std::string> runs;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        json& state_of_group = sweep["groups"][g];
        while (!state_of_group.at("settled").get<bool>()) {
            const Grid index = grid_from(state_of_group.at("index"));
            const Grid refined = refined_grid(index);

            // decks for points not yet run
            bool waiting = false;
            for (std::size_t s = 0; s < group.states.size(); ++s) {
                std::vector<DeckSpan> covered;
                for (const auto& deck : sweep["decks"])
                    if (deck.at("group").get<std::size_t>() == g && deck.at("state").get<std::size_t>() == s)
                        covered.push_back({deck.at("slews_ns").get<std::vector<double>>(),
                                           deck.at("loads_pf").get<std::vector<double>>()});
                for (const auto& span : missing_spans(refined.slews_ns, refined.loads_pf, covered)) {
                    ArcBench bench = make_bench(cell, group, group.states[s]);
                    bench.points = {FactorPoint{{0, 0, 0, 0}}};
                    bench.slews_ns = span.slews_ns;
                    bench.loads_pf = span.loads_pf;
                    const std::string hash = ws.emit_deck(
                        write_arc_deck(ws.deck_template("arc.sp"), sub, bench, factors, ws.deck_context(), ws.conditions));
                    sweep["decks"].push_back({{"hash", hash}, {"group", g}, {"state", s}, {"points", nominal_point},
                                              {"slews_ns", span.slews_ns}, {"loads_pf", span.loads_pf}});
                }
                for (const auto& deck : sweep["decks"])
                    if (deck.at("group").get<std::size_t>() == g && deck.at("state").get<std::size_t>() == s &&
                        !ws.has_results(deck.at("hash").get<std::string>())) {
                        runs.push_back(deck.at("hash").get<std::string>());
                        waiting = true;
                    }
            }
            if (waiting) break;

            // slowest state and interpolation error on the refined grid
            std::vector<StateResult> states;
            for (std::size_t s = 0; s < group.states.size(); ++s) {
                StateResult state = empty_state(refined, state_label(group.states[s]));
                fill_state(ws, sub, make_bench(cell, group, group.states[s]), factors, sweep["decks"],
                           static_cast<int>(g), static_cast<int>(s), state, 0);
                states.push_back(state);
            }
            const Slowest slowest = slowest_state(states);
            double worst = 0.0;
            std::vector<double> added_slews, added_loads;
            std::string worst_table;
            const std::pair<const char*, const Table2*> tables[] = {{"cell_rise", &slowest.rise.delay},
                                                                    {"rise_transition", &slowest.rise.transition},
                                                                    {"cell_fall", &slowest.fall.delay},
                                                                    {"fall_transition", &slowest.fall.transition}};
            for (const auto& [name, table] : tables) {
                const InterpolationCheck check = check_interpolation(index, *table, interpolation_target);
                if (check.worst_share > worst) {
                    worst = check.worst_share;
                    worst_table = std::string(name) + " at " + format("%.6g", check.worst_slew_ns) + " ns, " +
                                  format("%.6g", check.worst_load_pf) + " pF";
                }
                added_slews.insert(added_slews.end(), check.added_slews_ns.begin(), check.added_slews_ns.end());
                added_loads.insert(added_loads.end(), check.added_loads_pf.begin(), check.added_loads_pf.end());
            }
            const int round = static_cast<int>(state_of_group["rounds"].size());
            const bool adding = (!added_slews.empty() || !added_loads.empty()) && round < max_rounds;
            const Grid next = adding ? merge_points(index, added_slews, added_loads) : index;
            json record = {{"index", grid_json(index)},
                           {"worst_share", worst},
                           {"worst_at", worst_table},
                           {"added_slews_ns", adding ? json(added_slews) : json::array()},
                           {"added_loads_pf", adding ? json(added_loads) : json::array()}};
            state_of_group["rounds"].push_back(record);
            if (adding) {
                state_of_group["index"] = grid_json(next);
            } else {
                state_of_group["settled"] = true;
                state_of_group["worst_share"] = worst;
                state_of_group["within_share"] = worst <= interpolation_share;
            }
        }
    }
    ws.write_json(path, sweep);
    std::sort(runs.begin(), runs.end());
    runs.erase(std::unique(runs.begin(), runs.end()), runs.end());
    ws.write_runs(ws.work(cell) + "/sweep.runs", runs);
    bool settled = true;
    for (const auto& group : sweep["groups"]) settled = settled && group.at("settled").get<bool>();
    std::cout << cell << ": " << (settled ? "index settled" : std::to_string(runs.size()) + " sweep decks to run")
              << "\n";
    return settled && runs.empty();
}

// ----------------------------------------------------------------------------
// designed experiment
// ----------------------------------------------------------------------------

namespace {

// slowest tables of every state of a group on its settled index, nominal point
std::vector<StateResult> nominal_states(const Workspace& ws, const Subcircuit& sub, const std::string& cell,
                                        const TimingGroup& group, std::size_t g, const json& sweep,
                                        const FactorTable& factors, Grid& index) {
    index = grid_from(sweep.at("groups").at(g).at("index"));
    if (!sweep.at("groups").at(g).at("settled").get<bool>())
        throw std::runtime_error(cell + ": sweep of " + group_label(group) + " has not settled");
    const Grid refined = refined_grid(index);
    std::vector<StateResult> states;
    for (std::size_t s = 0; s < group.states.size(); ++s) {
        StateResult state = empty_state(refined, state_label(group.states[s]));
        fill_state(ws, sub, make_bench(cell, group, group.states[s]), factors, sweep.at("decks"), static_cast<int>(g),
                   static_cast<int>(s), state, 0);
        StateResult on_index;
        on_index.label = state.label;
        on_index.rise = {pick(state.rise.delay, index), pick(state.rise.transition, index)};
        on_index.fall = {pick(state.fall.delay, index), pick(state.fall.transition, index)};
        states.push_back(on_index);
    }
    return states;
}

}  // namespace

void stage_design(const Workspace& ws, const std::string& cell) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const json sweep = ws.read_json(ws.work(cell) + "/sweep.json");
    json design = {{"design", "axial"}, {"points", axial_design()}, {"decks", json::array()}};
    std::vector<std::string> runs;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        Grid index;
        const auto states = nominal_states(ws, sub, cell, group, g, sweep, factors, index);
        const Slowest slowest = slowest_state(states);
        const Grid sub_index = design_grid(index);
        for (int s : states_used(slowest)) {
            ArcBench bench = make_bench(cell, group, group.states[static_cast<std::size_t>(s)]);
            for (const auto& point : axial_design()) bench.points.push_back({point});
            bench.slews_ns = sub_index.slews_ns;
            bench.loads_pf = sub_index.loads_pf;
            const std::string hash = ws.emit_deck(
                write_arc_deck(ws.deck_template("arc.sp"), sub, bench, factors, ws.deck_context(), ws.conditions));
            design["decks"].push_back({{"hash", hash}, {"group", g}, {"state", s}, {"points", axial_design()},
                                       {"slews_ns", sub_index.slews_ns}, {"loads_pf", sub_index.loads_pf}});
            if (!ws.has_results(hash)) runs.push_back(hash);
        }
    }
    ws.write_json(ws.work(cell) + "/design.json", design);
    ws.write_runs(ws.work(cell) + "/design.runs", runs);
    std::cout << cell << ": " << design["decks"].size() << " design decks, " << runs.size() << " to run\n";
}

// ----------------------------------------------------------------------------
// fit and report
// ----------------------------------------------------------------------------

void stage_fit(const Workspace& ws, const std::string& cell, const std::string& tau_cell) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const json sweep = ws.read_json(ws.work(cell) + "/sweep.json");
    const json design = ws.read_json(ws.work(cell) + "/design.json");

    // pin capacitance
    const PinCapBench pin_bench = pincap_bench(ws, cell, recognition);
    const auto pin_runs = ws.read_runs(ws.work(cell) + "/pincap.runs");
    std::ifstream pin_in(ws.results(pin_runs.at(0)));
    if (!pin_in) throw std::runtime_error(cell + ": pin capacitance bench has not been run");
    const auto pins = read_pincap_results(pin_in, ws.results(pin_runs.at(0)), pin_bench, ws.conditions);
    auto input_cap = [&](const std::string& pin) {
        const PinCapacitance& c = pins.at(pin);
        return (c.rise + c.fall) * 0.5;
    };

    // nominal tables of every group
    std::vector<Slowest> groups;
    std::vector<Grid> indexes;
    std::vector<std::vector<StateResult>> group_states;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        Grid index;
        group_states.push_back(nominal_states(ws, sub, cell, recognition.groups[g], g, sweep, factors, index));
        groups.push_back(slowest_state(group_states.back()));
        indexes.push_back(index);
    }

    // tau
    std::ostringstream report;
    const std::string tau_path = ws.build + "/work/tau.json";
    if (cell == tau_cell) {
        if (recognition.groups.size() != 1) throw std::runtime_error(cell + " is no inverter; tau needs one");
        const Grid& index = indexes[0];
        std::vector<LoadPoint> rise, fall;
        for (std::size_t j = 0; j < index.loads_pf.size(); ++j) {
            const Capacitance load = Capacitance::picofarads(index.loads_pf[j]);
            rise.push_back({load, Time::nanoseconds(groups[0].rise.delay.values[0][j])});
            fall.push_back({load, Time::nanoseconds(groups[0].fall.delay.values[0][j])});
        }
        const std::string pin = recognition.groups[0].related_pin;
        const Time tau = fit_tau(input_cap(pin), rise, fall);
        ws.write_json(tau_path, {{"tau_s", tau.in_seconds()},
                                 {"cell", cell},
                                 {"input_pf", input_cap(pin).in_picofarads()},
                                 {"slew_ns", index.slews_ns[0]}});
    }
    const json tau_json = ws.read_json(tau_path);
    const Time tau = Time::seconds(tau_json.at("tau_s").get<double>());

    report << "approxeffort characterisation report, " << cell << ", tt (x = 0, 0, 0, 0)\n"
           << "Generated by approxeffort fit; figures from the ngspice runs named below.\n\n"
           << "Factor table: Vth,n " << format("%.4f", factors.vth_n) << " V, Vth,p " << format("%.4f", factors.vth_p)
           << " V, range " << format("%.2f", factors.range) << " (device bench run " << factors.run << ")\n"
           << "tau " << format("%.4f", tau.in_picoseconds()) << " ps from " << tau_json.at("cell").get<std::string>()
           << " at " << format("%.4g", tau_json.at("slew_ns").get<double>()) << " ns slew, input "
           << format("%.4f", tau_json.at("input_pf").get<double>() * 1e3) << " fF\n\n";

    report << "Pin capacitance (charge over swing, " << format("%.4g", pin_bench.slew_ns) << " ns ramp, run "
           << pin_runs.at(0) << ")\n";
    for (const auto& [pin, c] : pins)
        report << "  " << pin << "  rise " << format("%.4f", c.rise.in_femtofarads()) << " fF  fall "
               << format("%.4f", c.fall.in_femtofarads()) << " fF\n";
    report << "\n";

    json model;
    model["cell"] = cell;
    model["factors"] = factor_table_to_json(factors);
    model["tau_s"] = tau.in_seconds();
    model["functions"] = recognition.functions;
    for (const auto& [pin, c] : pins)
        model["pins"][pin] = {{"rise_pf", c.rise.in_picofarads()}, {"fall_pf", c.fall.in_picofarads()}};
    model["groups"] = json::array();
    std::vector<std::string> sweep_runs;
    for (const auto& deck : sweep.at("decks")) sweep_runs.push_back(deck.at("hash").get<std::string>());
    std::sort(sweep_runs.begin(), sweep_runs.end());
    std::string joined;
    for (const auto& hash : sweep_runs) joined += hash + "\n";
    model["sweep_run"] = sha256_hex(joined);
    model["sweep_decks"] = sweep_runs.size();

    // logical effort
    report << "Logical effort at nominal, smallest slew; D = tau (g h + p), h = load / input capacitance\n";
    report << "  Line fits give residual RMS, R^2, adjusted R^2, R^2 press (PRESS by leaving each load out), F and the\n"
           << "  95% critical F; a fit by load segments is exact through its two loads and has no figures.\n";
    report << "  group                      edge  quantity    form      g        p        RMS ps   R^2      adj R^2  "
              "R^2 prs  F          F crit   worst/bound\n";
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        const Grid& index = indexes[g];
        const Capacitance input = input_cap(group.related_pin);
        json group_json = {{"related_pin", group.related_pin},
                           {"output", group.output},
                           {"timing_sense", sense_name(group.sense)},
                           {"index", grid_json(index)},
                           {"kit_index", sweep.at("groups").at(g).at("kit_index")},
                           {"interpolation_rounds", sweep.at("groups").at(g).at("rounds")},
                           {"cell_rise", table_json(groups[g].rise.delay)},
                           {"cell_fall", table_json(groups[g].fall.delay)},
                           {"rise_transition", table_json(groups[g].rise.transition)},
                           {"fall_transition", table_json(groups[g].fall.transition)}};
        const std::pair<const char*, const Table2*> quantities[] = {{"cell_rise", &groups[g].rise.delay},
                                                                    {"rise_transition", &groups[g].rise.transition},
                                                                    {"cell_fall", &groups[g].fall.delay},
                                                                    {"fall_transition", &groups[g].fall.transition}};
        for (const auto& [name, table] : quantities) {
            json fits = json::array();
            for (std::size_t i = 0; i < index.slews_ns.size(); ++i) {
                std::vector<LoadPoint> points;
                for (std::size_t j = 0; j < index.loads_pf.size(); ++j)
                    points.push_back({Capacitance::picofarads(index.loads_pf[j]),
                                      Time::nanoseconds(table->values[i][j])});
                const EffortFit fit = fit_effort(tau, input, points);
                json fit_json = {{"slew_ns", index.slews_ns[i]},
                                 {"single_line", fit.single_line},
                                 {"worst_share", fit.worst_share}};
                if (fit.single_line) {
                    fit_json["g"] = fit.g;
                    fit_json["p"] = fit.p;
                    if (fit.figures) {
                        fit_json["residual_rms_ps"] = fit.figures->residual_rms;
                        fit_json["r2"] = fit.figures->r2;
                        fit_json["adjusted_r2"] = fit.figures->adjusted_r2;
                        fit_json["r2_press"] = fit.figures->r2_press ? json(*fit.figures->r2_press) : json(nullptr);
                        fit_json["f_value"] = fit.figures->f_value;
                        fit_json["f_critical"] = fit.figures->f_critical;
                    }
                } else {
                    for (const auto& segment : fit.segments)
                        fit_json["segments"].push_back({{"low_pf", segment.low.in_picofarads()},
                                                        {"high_pf", segment.high.in_picofarads()},
                                                        {"g", segment.g},
                                                        {"p", segment.p}});
                }
                fits.push_back(fit_json);
                if (i == 0) {
                    char line[256];
                    if (fit.single_line && fit.figures)
                        std::snprintf(line, sizeof line,
                                      "  %-26s %-5s %-11s line     %8.4f %8.4f %8.4f %8.5f %8.5f %8s %10.4g %8.3f %8.3f\n",
                                      group_label(group).c_str(), edge_of(name), quantity_of(name), fit.g, fit.p,
                                      fit.figures->residual_rms, fit.figures->r2, fit.figures->adjusted_r2,
                                      fit.figures->r2_press ? format("%.5f", *fit.figures->r2_press).c_str() : "none",
                                      fit.figures->f_value, fit.figures->f_critical, fit.worst_share);
                    else
                        std::snprintf(line, sizeof line, "  %-26s %-5s %-11s %zu segs  g %.4f..%.4f  p %.4f..%.4f\n",
                                      group_label(group).c_str(), edge_of(name), quantity_of(name), fit.segments.size(),
                                      fit.segments.front().g, fit.segments.back().g, fit.segments.front().p,
                                      fit.segments.back().p);
                    report << line;
                }
            }
            group_json["effort"][name] = fits;
        }
        model["groups"].push_back(group_json);
    }
    report << "\n";

    // index points
    report << "Index points (Liberty interpolation error at every segment middle, refined to 0.27 and judged at 0.30\n"
           << "of the bound)\n";
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const json& rounds = sweep.at("groups").at(g).at("rounds");
        const Grid kit = grid_from(sweep.at("groups").at(g).at("kit_index"));
        const Grid& index = indexes[g];
        report << "  " << group_label(recognition.groups[g]) << ": kit index " << kit.slews_ns.size() << "x"
               << kit.loads_pf.size() << ", written " << index.slews_ns.size() << "x" << index.loads_pf.size()
               << ", worst share first round " << format("%.3f", rounds.front().at("worst_share").get<double>())
               << " (" << rounds.front().at("worst_at").get<std::string>() << "), last "
               << format("%.3f", rounds.back().at("worst_share").get<double>()) << "\n";
        for (double slew : index.slews_ns)
            if (std::none_of(kit.slews_ns.begin(), kit.slews_ns.end(), [&](double k) { return same_value(k, slew); }))
                report << "    added slew " << format("%.6g", slew) << " ns\n";
        for (double load : index.loads_pf)
            if (std::none_of(kit.loads_pf.begin(), kit.loads_pf.end(), [&](double k) { return same_value(k, load); }))
                report << "    added load " << format("%.6g", load) << " pF\n";
    }
    report << "\n";

    // factor effects at one entry
    report << "Axial design: effect of each factor, (T(+1) - T(-1)) / 2, at the middle index entry\n";
    report << "  group                      edge  quantity    slew ns   load pF   nominal ps   x1 ps    x2 ps    x3 ps    x4 ps\n";
    const auto points = axial_design();
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        const Grid sub_index = design_grid(indexes[g]);
        const std::size_t si = sub_index.slews_ns.size() / 2, li = sub_index.loads_pf.size() / 2;
        const Grid entry{{sub_index.slews_ns[si]}, {sub_index.loads_pf[li]}};
        // slowest of the states run, at each design point
        std::vector<std::array<double, 4>> values(points.size(), {-1e300, -1e300, -1e300, -1e300});
        int states_run = 0;
        for (const auto& deck : design.at("decks")) {
            if (deck.at("group").get<std::size_t>() != g) continue;
            ++states_run;
            const int s = deck.at("state").get<int>();
            for (std::size_t p = 0; p < points.size(); ++p) {
                // read the one entry at this design point
                StateResult on_entry = empty_state(sub_index, state_label(group.states[static_cast<std::size_t>(s)]));
                fill_state(ws, sub, make_bench(cell, group, group.states[static_cast<std::size_t>(s)]), factors,
                           json::array({deck}), static_cast<int>(g), s, on_entry, static_cast<int>(p));
                const double found[4] = {on_entry.rise.delay.values[si][li], on_entry.rise.transition.values[si][li],
                                         on_entry.fall.delay.values[si][li], on_entry.fall.transition.values[si][li]};
                for (int q = 0; q < 4; ++q) values[p][q] = std::max(values[p][q], found[q]);
            }
        }
        if (states_run == 0) throw std::runtime_error(cell + ": no design deck for " + group_label(group));
        const char* names[4][2] = {{"rise", "delay"}, {"rise", "transition"}, {"fall", "delay"}, {"fall", "transition"}};
        json effects = json::array();
        for (int q = 0; q < 4; ++q) {
            char line[256];
            double effect[4];
            for (int k = 0; k < 4; ++k) effect[k] = (values[1 + 2 * k][q] - values[2 + 2 * k][q]) / 2.0 * 1e3;
            std::snprintf(line, sizeof line, "  %-26s %-5s %-11s %8.4g %9.4g %12.3f %8.3f %8.3f %8.3f %8.3f\n",
                          group_label(group).c_str(), names[q][0], names[q][1], entry.slews_ns[0], entry.loads_pf[0],
                          values[0][q] * 1e3, effect[0], effect[1], effect[2], effect[3]);
            report << line;
            effects.push_back({{"edge", names[q][0]},
                               {"quantity", names[q][1]},
                               {"slew_ns", entry.slews_ns[0]},
                               {"load_pf", entry.loads_pf[0]},
                               {"nominal_ps", values[0][q] * 1e3},
                               {"effect_ps", effect}});
        }
        model["groups"][g]["factor_effects"] = effects;
    }
    std::vector<std::string> design_runs;
    for (const auto& deck : design.at("decks")) design_runs.push_back(deck.at("hash").get<std::string>());
    std::sort(design_runs.begin(), design_runs.end());
    joined.clear();
    for (const auto& hash : design_runs) joined += hash + "\n";
    model["design_run"] = sha256_hex(joined);
    report << "\nRuns: nominal sweep " << sweep_runs.size() << " decks (digest " << model["sweep_run"].get<std::string>()
           << "), axial design " << design_runs.size() << " decks (digest " << model["design_run"].get<std::string>()
           << "), " << ws.deck_context().ngspice << ", kit digest " << ws.deck_context().kit_digest << "\n";

    ws.write_json(ws.build + "/model/" + cell + ".json", model);
    write_text(ws.build + "/reports/" + cell + ".txt", report.str());
    std::cout << report.str();
}

// ----------------------------------------------------------------------------
// Liberty
// ----------------------------------------------------------------------------

void stage_liberty(const Workspace& ws, const std::string& cell, const std::string& corner,
                   const std::string& command) {
    const json model = ws.read_json(ws.build + "/model/" + cell + ".json");
    const LibraryHeader header = read_header(ws.kit.liberty_tt);
    const Recognition recognition = load_recognition(ws, cell);

    CellModel cell_model;
    cell_model.name = cell;
    cell_model.area_um2 = read_lef_area_um2(ws.kit.lef, cell);
    for (const auto& pin : recognition.ports.inputs) {
        const json& c = model.at("pins").at(pin);
        cell_model.inputs.push_back({pin, Capacitance::picofarads(c.at("rise_pf").get<double>()),
                                     Capacitance::picofarads(c.at("fall_pf").get<double>())});
    }
    auto liberty_table = [](const json& value) {
        const Table2 table = table_from(value);
        return Table{table.grid.slews_ns, table.grid.loads_pf, table.values};
    };
    const auto misses = pending_keys(ws.root + "/signoff/pending", "miss:" + cell + ":");
    std::vector<std::string> left_out;
    for (const auto& output : recognition.ports.outputs) {
        OutputPin pin;
        pin.name = output;
        pin.function = recognition.functions.at(output);
        for (const auto& group : model.at("groups")) {
            if (group.at("output").get<std::string>() != output) continue;
            const std::string key = "miss:" + cell + ":" + group.at("related_pin").get<std::string>() + "-" + output +
                                    ":" + group.at("timing_sense").get<std::string>();
            const double worst = group.at("interpolation_rounds").back().at("worst_share").get<double>();
            if (interpolation_use(key.substr(5), worst, misses.count(key) > 0) == GroupUse::leave_out) {
                left_out.push_back(key);
                continue;
            }
            TimingArc arc;
            arc.related_pin = group.at("related_pin").get<std::string>();
            arc.timing_sense = group.at("timing_sense").get<std::string>();
            arc.cell_rise = liberty_table(group.at("cell_rise"));
            arc.cell_fall = liberty_table(group.at("cell_fall"));
            arc.rise_transition = liberty_table(group.at("rise_transition"));
            arc.fall_transition = liberty_table(group.at("fall_transition"));
            pin.arcs.push_back(arc);
        }
        cell_model.outputs.push_back(pin);
    }
    for (const auto& key : misses)
        if (std::find(left_out.begin(), left_out.end(), key) == left_out.end())
            throw std::runtime_error("signoff/pending row " + key + " names no timing group of " + cell);
    LibraryInfo info;
    info.library_name = "approxeffort_" + corner + "_x0_0_0_0";
    info.comments = {
        "Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.",
        "Command: " + command,
        "Corner " + corner + ", factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.",
        "Tables: nominal sweep, " + std::to_string(model.at("sweep_decks").get<int>()) + " ngspice decks, run digest " +
            model.at("sweep_run").get<std::string>() + ".",
        "Simulator " + ws.deck_context().ngspice + ", kit models and netlist sha256 " + ws.deck_context().kit_digest +
            ".",
        "Header attributes and starting index points from the kit tt Liberty, with index points added where",
        "the nominal sweep showed interpolation error over its share; every table value from the runs above.",
    };
    const std::string text = write_library(header, info, {cell_model});
    write_text(ws.build + "/cells/" + corner + "/" + cell + ".lib", text);
    std::cout << cell << ": " << ws.build + "/cells/" + corner + "/" + cell + ".lib\n";
}

void stage_merge(const std::string& output, const std::string& library_name, const std::vector<std::string>& inputs,
                 const std::string& command) {
    std::vector<std::string> texts;
    for (const auto& input : inputs) texts.push_back(read_text(input));
    std::vector<std::string> comments = {"Generated file: approxeffort merge, do not edit.", "Command: " + command};
    for (const auto& input : inputs) comments.push_back("Cell library " + fs::path(input).filename().string());
    write_text(output, merge_libraries(texts, library_name, comments));
}

}  // namespace approxeffort
