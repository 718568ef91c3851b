// ============================================================================
// flow.cpp : helpers shared by the flow steps
// ============================================================================
#include "app/flow.hpp"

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
#include "common/table.hpp"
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

EdgeTimes nominal_edges(const Workspace& ws, const Subcircuit& sub, const ArcBench& base, const FactorTable& factors,
                        const json& decks, std::size_t group, std::size_t state, const Grid& kit) {
    EdgeTimes edges{empty_table(kit), empty_table(kit), empty_table(kit), empty_table(kit)};
    for (const auto& deck : decks) {
        if (deck.at("group").get<std::size_t>() != group || deck.at("state").get<std::size_t>() != state ||
            deck.at("window").get<std::string>() != "fixed")
            continue;
        const std::string hash = deck.at("hash").get<std::string>();
        const ArcResults results =
            read_arc_results_file(ws.results(hash), sub, recorded_blocks(base, deck), factors, ws.conditions);
        for (const auto& row : results.rows) {
            if (!row.ok)
                throw std::runtime_error("deck " + hash + " (" + base.label + ") pass " + std::to_string(row.pass) +
                                         " failed, so its edge times are missing: " + row.failure);
            const std::size_t i = position(kit.slews_ns, row.slew_ns);
            const std::size_t j = position(kit.loads_pf, row.load_pf);
            edges.first_end_ns.values[i][j] = row.first_end_s * 1e9;
            edges.first_transition_ns.values[i][j] = row.first_transition_s * 1e9;
            edges.second_end_ns.values[i][j] = row.second_end_s * 1e9;
            edges.second_transition_ns.values[i][j] = row.second_transition_s * 1e9;
        }
    }
    // a place without a fixed-window run leaves a NaN, which validate refuses
    edges.validate();
    return edges;
}

json windowed_decks(const json& sweep) {
    json decks = json::array();
    for (const auto& deck : sweep.at("decks"))
        if (deck.at("window").get<std::string>() == "edges") decks.push_back(deck);
    return decks;
}

json edges_json(const EdgeTimes& edges) {
    return {{"first_end", table_json(edges.first_end_ns)},
            {"first_transition", table_json(edges.first_transition_ns)},
            {"second_end", table_json(edges.second_end_ns)},
            {"second_transition", table_json(edges.second_transition_ns)}};
}

EdgeTimes edges_from(const json& value) {
    EdgeTimes edges{table_from(value.at("first_end")), table_from(value.at("first_transition")),
                    table_from(value.at("second_end")), table_from(value.at("second_transition"))};
    edges.validate();
    return edges;
}

void apply_windows(const Workspace& ws, const std::string& cell, std::size_t group, std::size_t state,
                   ArcBench& bench) {
    const json sweep = ws.read_json(ws.work(cell) + "/sweep.json");
    const json& edges = sweep.at("groups").at(group).at("edges");
    if (state >= edges.size() || edges.at(state).is_null())
        throw std::runtime_error(cell + ": the nominal sweep holds no edge times for group " + std::to_string(group) +
                                 ", state " + std::to_string(state));
    bench.edges = edges_from(edges.at(state));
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

void fill_state(const Workspace& ws, const Subcircuit& sub, const ArcBench& base, const FactorTable& factors,
                const json& decks, int group_index, int state_index, StateResult& state) {
    const Grid& grid = state.rise.delay.grid;
    const std::array<double, 4> nominal{0, 0, 0, 0};
    for (const auto& deck : decks) {
        if (deck.at("group").get<int>() != group_index || deck.at("state").get<int>() != state_index) continue;
        const std::string hash = deck.at("hash").get<std::string>();
        const ArcResults results =
            read_arc_results_file(ws.results(hash), sub, recorded_blocks(base, deck), factors, ws.conditions);
        for (const auto& row : results.rows) {
            if (row.coded != nominal) continue;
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

const char* edge_of(const std::string& table) { return table.find("rise") != std::string::npos ? "rise" : "fall"; }

const char* quantity_of(const std::string& table) {
    return table.find("transition") != std::string::npos ? "transition" : "delay";
}

void DeckSet::add(const Workspace& ws, const std::vector<json>& deck_records) {
    for (const auto& record : deck_records) {
        const std::string hash = record.at("hash").get<std::string>();
        records.push_back(record);
        hashes.push_back(hash);
        if (!ws.has_results(hash)) missing.push_back(hash);
    }
}

void DeckSet::finish() {
    std::sort(hashes.begin(), hashes.end());
    std::sort(missing.begin(), missing.end());
    missing.erase(std::unique(missing.begin(), missing.end()), missing.end());
    std::string joined;
    for (const auto& hash : hashes) joined += hash + "\n";
    run = sha256_hex(joined);
}

GateSample table_sample(const std::string& group, int table, const Coded& x, const GatePosition& position,
                        double predicted_ns, double direct_ns) {
    GateSample sample;
    sample.group = group;
    sample.edge = edge_of(table_names[table]);
    sample.quantity = quantity_of(table_names[table]);
    sample.x = x;
    sample.position = position;
    sample.predicted_ns = predicted_ns;
    sample.direct_ns = direct_ns;
    return sample;
}

std::string gate_report_tail(const Workspace& ws, const std::vector<StepRecords>& steps, const GateVerdict& verdict,
                             const std::string& name) {
    std::string text;
    for (const auto& line : step_load_report(ws, steps)) text += line + "\n";
    return text + "\nWorst error per group and edge\n" + format_verdict(verdict) + "\n" + name + ": " +
           (verdict.pass ? "PASS" : "MISS") + ", worst share " + format_number_as("%.3f", verdict.worst_share) +
           " of the bound\n";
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
        fill_state(ws, sub, make_bench(cell, group, group.states[s]), factors, windowed_decks(sweep), static_cast<int>(g),
                   static_cast<int>(s), state);
        StateResult on_index;
        on_index.label = state.label;
        on_index.rise = {pick(state.rise.delay, index), pick(state.rise.transition, index)};
        on_index.fall = {pick(state.fall.delay, index), pick(state.fall.transition, index)};
        states.push_back(on_index);
    }
    return states;
}

}  // namespace approxeffort

namespace approxeffort {

namespace {

std::string place_key(const std::array<double, 4>& x, double slew_ns, double load_pf) {
    char buffer[160];
    std::snprintf(buffer, sizeof buffer, "%.9g %.9g %.9g %.9g | %.9g | %.9g", x[0] + 0.0, x[1] + 0.0, x[2] + 0.0,
                  x[3] + 0.0, slew_ns, load_pf);
    return buffer;
}

}  // namespace

double Figures::of(int table) const {
    switch (table) {
        case 0: return rise_delay;
        case 1: return rise_transition;
        case 2: return fall_delay;
        case 3: return fall_transition;
    }
    throw std::out_of_range("table number " + std::to_string(table));
}

std::vector<nlohmann::json> emit_step_decks(const Workspace& ws, const Subcircuit& sub, const FactorTable& factors,
                                            std::size_t group, int state, const std::vector<StepBlock>& blocks) {
    std::vector<ArcBench> benches;
    for (const auto& block : blocks) benches.push_back(block.bench);
    std::vector<json> records;
    if (benches.empty()) return records;
    const std::string deck_template = ws.deck_template("arc.sp");
    for (const auto& parts : split_deck(benches, deck_pass_limit)) {
        std::vector<ArcBench> deck;
        json spans = json::array();
        for (const auto& part : parts) {
            deck.push_back(part.bench);
            json points = json::array();
            for (const auto& point : part.bench.points) points.push_back(point.coded);
            spans.push_back({{"kind", blocks[part.block].kind},
                             {"points", points},
                             {"slews_ns", part.bench.slews_ns},
                             {"loads_pf", part.bench.loads_pf}});
        }
        const std::string hash =
            ws.emit_deck(write_arc_deck(deck_template, sub, deck, factors, ws.deck_context(), ws.conditions));
        records.push_back({{"hash", hash}, {"group", group}, {"state", state}, {"blocks", spans}});
    }
    return records;
}

std::vector<DeckSpan> covered_spans(const json& decks, std::size_t group, std::size_t state, const std::string& kind) {
    std::vector<DeckSpan> covered;
    for (const auto& deck : decks)
        if (deck.at("group").get<std::size_t>() == group && deck.at("state").get<std::size_t>() == state)
            for (const auto& block : deck.at("blocks"))
                if (block.at("kind").get<std::string>() == kind)
                    covered.push_back({block.at("slews_ns").get<std::vector<double>>(),
                                       block.at("loads_pf").get<std::vector<double>>()});
    return covered;
}

std::vector<ArcBench> recorded_blocks(const ArcBench& base, const json& deck) {
    std::vector<ArcBench> blocks;
    for (const auto& block : deck.at("blocks")) {
        ArcBench bench = base;
        bench.slews_ns = block.at("slews_ns").get<std::vector<double>>();
        bench.loads_pf = block.at("loads_pf").get<std::vector<double>>();
        bench.points.clear();
        for (const auto& point : block.at("points")) bench.points.push_back({point.get<std::array<double, 4>>()});
        blocks.push_back(bench);
    }
    if (blocks.empty()) throw std::runtime_error("deck " + deck.at("hash").get<std::string>() + " records no blocks");
    return blocks;
}

void RunValues::add_deck(const Workspace& ws, const Subcircuit& sub, const ArcBench& base, const FactorTable& factors,
                         const json& deck, const std::string& kind) {
    const std::string hash = deck.at("hash").get<std::string>();
    label_ = base.label;
    const ArcResults results =
        read_arc_results_file(ws.results(hash), sub, recorded_blocks(base, deck), factors, ws.conditions);
    for (const auto& row : results.rows) {
        if (!kind.empty() && deck.at("blocks").at(row.block).at("kind").get<std::string>() != kind) continue;
        Entry entry;
        entry.ok = row.ok;
        if (row.ok) {
            entry.figures = {row.rise_delay_s * 1e9, row.rise_transition_s * 1e9, row.fall_delay_s * 1e9,
                             row.fall_transition_s * 1e9};
        } else {
            entry.failure = "deck " + hash + " (" + base.label + ") pass " + std::to_string(row.pass) + " failed: " +
                            row.failure;
            for (const auto& message : row.messages) entry.failure += "\n    " + message;
        }
        // The reader holds every pass to the bench's order, so the row's place is exact.
        const std::string key = place_key(row.coded, row.slew_ns, row.load_pf);
        // A good pass of another deck at the same place is kept over a failed one.
        const auto found = entries_.find(key);
        if (found == entries_.end() || (!found->second.ok && entry.ok)) entries_[key] = entry;
    }
}

const Figures& RunValues::at(const std::array<double, 4>& x, double slew_ns, double load_pf) const {
    const std::string key = place_key(x, slew_ns, load_pf);
    const auto found = entries_.find(key);
    if (found == entries_.end()) throw std::runtime_error(label_ + ": no run at " + key);
    if (!found->second.ok) throw std::runtime_error(found->second.failure);
    return found->second.figures;
}

Figures slowest_of(const std::vector<RunValues>& states, const std::array<double, 4>& x, double slew_ns,
                   double load_pf) {
    if (states.empty()) throw std::runtime_error("no state to take the slowest of");
    Figures slowest = states.front().at(x, slew_ns, load_pf);
    for (std::size_t s = 1; s < states.size(); ++s) {
        const Figures& other = states[s].at(x, slew_ns, load_pf);
        if (other.rise_delay > slowest.rise_delay) {
            slowest.rise_delay = other.rise_delay;
            slowest.rise_transition = other.rise_transition;
        }
        if (other.fall_delay > slowest.fall_delay) {
            slowest.fall_delay = other.fall_delay;
            slowest.fall_transition = other.fall_transition;
        }
    }
    return slowest;
}

}  // namespace approxeffort
