// ============================================================================
// stage_sweep.cpp : nominal sweep and index points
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
                                       {"edges", json(std::vector<json>(group.states.size()))},
                                       {"rounds", json::array()},
                                       {"settled", false}});
        }
    }

    std::vector<std::string> runs;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        json& state_of_group = sweep["groups"][g];
        while (!state_of_group.at("settled").get<bool>()) {
            const Grid index = grid_from(state_of_group.at("index"));
            const Grid refined = refined_grid(index);

            // Decks for points not yet run. The kit index runs first with the
            // fixed window; its edge times window every later pass, the kit
            // index again included, so that every table value is windowed.
            bool waiting = false;
            const Grid kit = grid_from(state_of_group.at("kit_index"));
            for (std::size_t s = 0; s < group.states.size(); ++s) {
                const ArcBench base = make_bench(cell, group, group.states[s]);
                // one deck per state and window holds every place not yet run
                auto emit = [&](const Grid& wanted, const char* window) {
                    // a sweep block's kind is its window
                    const auto covered = covered_spans(sweep["decks"], g, s, window);
                    std::vector<StepBlock> blocks;
                    for (const auto& span : missing_spans(wanted.slews_ns, wanted.loads_pf, covered)) {
                        ArcBench bench = base;
                        bench.points = {FactorPoint{{0, 0, 0, 0}}};
                        bench.slews_ns = span.slews_ns;
                        bench.loads_pf = span.loads_pf;
                        if (std::string(window) == "edges")
                            bench.edges = edges_from(state_of_group.at("edges").at(s));
                        blocks.push_back({window, bench});
                    }
                    for (auto& deck : emit_step_decks(ws, sub, factors, g, static_cast<int>(s), blocks)) {
                        deck["window"] = window;
                        deck["round"] = state_of_group["rounds"].size();
                        sweep["decks"].push_back(deck);
                    }
                };
                auto unrun = [&]() {
                    bool any = false;
                    for (const auto& deck : sweep["decks"])
                        if (deck.at("group").get<std::size_t>() == g && deck.at("state").get<std::size_t>() == s &&
                            !ws.has_results(deck.at("hash").get<std::string>())) {
                            runs.push_back(deck.at("hash").get<std::string>());
                            any = true;
                        }
                    return any;
                };
                emit(kit, "fixed");
                if (unrun()) {
                    waiting = true;
                    continue;
                }
                if (state_of_group.at("edges").at(s).is_null())
                    state_of_group["edges"][s] = edges_json(nominal_edges(ws, sub, base, factors, sweep["decks"], g, s, kit));
                emit(refined, "edges");
                waiting = unrun() || waiting;
            }
            if (waiting) break;

            // slowest state and interpolation error on the refined grid
            std::vector<StateResult> states;
            for (std::size_t s = 0; s < group.states.size(); ++s) {
                StateResult state = empty_state(refined, state_label(group.states[s]));
                fill_state(ws, sub, make_bench(cell, group, group.states[s]), factors, windowed_decks(sweep),
                           static_cast<int>(g), static_cast<int>(s), state);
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
                    worst_table = std::string(name) + " at " + format_number_as("%.6g", check.worst_slew_ns) + " ns, " +
                                  format_number_as("%.6g", check.worst_load_pf) + " pF";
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

}  // namespace approxeffort
