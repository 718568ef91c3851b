// ============================================================================
// stage_design.cpp : design runs on the sub-grid and the shift check
// ============================================================================
#include "app/flow.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "app/stages.hpp"
#include "doe/designs.hpp"
#include "fit/index_points.hpp"
#include "check/shift_check.hpp"
#include "spice/cache.hpp"
#include "spice/sweep_plan.hpp"

namespace approxeffort {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// share of the bound allowed to the shift interpolation, and the share the sub-grid is refined to
constexpr double shift_share = 0.20;

std::vector<double> middles(const std::vector<double>& axis) {
    std::vector<double> result;
    for (std::size_t i = 0; i + 1 < axis.size(); ++i) result.push_back(0.5 * (axis[i] + axis[i + 1]));
    return result;
}

bool holds_every(const std::vector<Coded>& points, const std::vector<Coded>& wanted) {
    return std::all_of(wanted.begin(), wanted.end(), [&](const Coded& w) {
        return std::any_of(points.begin(), points.end(), [&](const Coded& p) { return coded_distance(p, w) < 1e-12; });
    });
}

}  // namespace

std::string surface_path(const Workspace& ws, const std::string& cell, const std::string& design) {
    return ws.work(cell) + "/surface-" + design + ".json";
}

double time_step_shift_share(const Workspace& ws) {
    const json report = ws.read_json(ws.root + "/reports/time_step.json");
    const auto found = report.find("shift_share_worst");
    if (found == report.end() || !found->is_number() || !(found->get<double>() >= 0))
        throw std::runtime_error("reports/time_step.json has no shift_share_worst figure");
    // a figure with no run behind it is refused
    const auto run = report.find("run");
    const auto decks = report.find("decks");
    if (run == report.end() || !run->is_string() || run->get<std::string>().size() != 64 || decks == report.end() ||
        !decks->is_number_integer() || decks->get<int>() < 1)
        throw std::runtime_error("reports/time_step.json names no run of the time-step study");
    return found->get<double>();
}

std::vector<RunValues> state_runs(const Workspace& ws, const Subcircuit& sub, const std::string& cell,
                                  const TimingGroup& group, std::size_t g, const std::vector<int>& states,
                                  const FactorTable& factors, const json& decks, const std::string& kind) {
    std::vector<RunValues> runs;
    for (int s : states) {
        RunValues values;
        const ArcBench base = make_bench(cell, group, group.states.at(static_cast<std::size_t>(s)));
        for (const auto& deck : decks)
            if (deck.at("group").get<std::size_t>() == g && deck.at("state").get<int>() == s)
                values.add_deck(ws, sub, base, factors, deck, kind);
        runs.push_back(values);
    }
    return runs;
}

bool stage_surface(const Workspace& ws, const std::string& cell, const std::string& design_name, int max_rounds) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const json sweep = ws.read_json(ws.work(cell) + "/sweep.json");
    const Design design = make_design(design_name);
    const std::vector<Coded> axial = make_design("axial").points;
    const bool design_has_axial = holds_every(design.points, axial);
    const std::string path = surface_path(ws, cell, design_name);

    // A new time-step figure, share or round limit changes the check, so it
    // starts again; its decks are cached by their text.
    const double time_step_share = time_step_shift_share(ws);
    json state;
    if (fs::exists(path)) state = ws.read_json(path);
    if (state.is_null() || state.at("time_step_shift_share").get<double>() != time_step_share ||
        state.value("share", 0.0) != shift_share || state.value("max_rounds", -1) != max_rounds) {
        state = {{"design", design.name},
                 {"points", design.points},
                 {"time_step_shift_share", time_step_share},
                 {"share", shift_share},
                 {"max_rounds", max_rounds},
                 {"decks", json::array()},
                 {"groups", json::array()}};
        state["threshold"] = shift_share + state["time_step_shift_share"].get<double>();
        for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
            Grid index;
            const auto states = nominal_states(ws, sub, cell, recognition.groups[g], g, sweep, factors, index);
            state["groups"].push_back({{"label", group_label(recognition.groups[g])},
                                       {"states", states_used(slowest_state(states))},
                                       {"sub_grid", sweep.at("groups").at(g).at("kit_index")},
                                       {"rounds", json::array()},
                                       {"settled", false}});
        }
    }
    const double threshold = state.at("threshold").get<double>();

    std::vector<std::string> runs;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        json& record = state["groups"][g];
        const auto states = record.at("states").get<std::vector<int>>();
        while (!record.at("settled").get<bool>()) {
            const Grid grid = grid_from(record.at("sub_grid"));

            // One deck per state holds every place of the round not yet run.
            bool waiting = false;
            for (int s : states) {
                std::vector<StepBlock> blocks;
                auto need = [&](const std::string& kind, const std::vector<Coded>& points,
                                const std::vector<double>& slews, const std::vector<double>& loads) {
                    const auto covered = covered_spans(state["decks"], g, static_cast<std::size_t>(s), kind);
                    for (const auto& span : missing_spans(slews, loads, covered)) {
                        ArcBench bench = make_bench(cell, group, group.states.at(static_cast<std::size_t>(s)));
                        for (const auto& point : points) bench.points.push_back({point});
                        bench.slews_ns = span.slews_ns;
                        bench.loads_pf = span.loads_pf;
                        apply_windows(ws, cell, g, static_cast<std::size_t>(s), bench);
                        blocks.push_back({kind, bench});
                    }
                };
                need("design", design.points, grid.slews_ns, grid.loads_pf);
                need("shift_slew_middles", axial, middles(grid.slews_ns), grid.loads_pf);
                need("shift_load_middles", axial, grid.slews_ns, middles(grid.loads_pf));
                if (!design_has_axial) need("shift_nodes", axial, grid.slews_ns, grid.loads_pf);
                for (auto& deck : emit_step_decks(ws, sub, factors, g, s, blocks)) {
                    deck["round"] = record["rounds"].size();
                    state["decks"].push_back(deck);
                }
            }
            for (const auto& deck : state["decks"])
                if (deck.at("group").get<std::size_t>() == g && !ws.has_results(deck.at("hash").get<std::string>())) {
                    runs.push_back(deck.at("hash").get<std::string>());
                    waiting = true;
                }
            if (waiting) break;

            // shift check at every segment middle, each axial point and table
            const auto values = state_runs(ws, sub, cell, group, g, states, factors, state["decks"]);
            const Coded centre{0, 0, 0, 0};
            std::vector<Table2> node_shifts;
            node_shifts.reserve(4 * (axial.size() - 1));
            std::vector<ShiftSample> samples;
            const auto places = shift_middles(grid);
            for (std::size_t a = 1; a < axial.size(); ++a) {
                for (int table = 0; table < 4; ++table) {
                    Table2 shift = empty_table(grid);
                    for (std::size_t i = 0; i < grid.slews_ns.size(); ++i)
                        for (std::size_t j = 0; j < grid.loads_pf.size(); ++j)
                            shift.values[i][j] =
                                slowest_of(values, axial[a], grid.slews_ns[i], grid.loads_pf[j]).of(table) -
                                slowest_of(values, centre, grid.slews_ns[i], grid.loads_pf[j]).of(table);
                    node_shifts.push_back(shift);
                }
            }
            for (std::size_t a = 1; a < axial.size(); ++a) {
                char label[64];
                const std::size_t factor = (a - 1) / 2;
                for (int table = 0; table < 4; ++table) {
                    std::snprintf(label, sizeof label, "%s x%zu=%s", table_names[table], factor + 1,
                                  axial[a][factor] > 0 ? "+1" : "-1");
                    for (const auto& place : places)
                        samples.push_back({label, place, &node_shifts[(a - 1) * 4 + static_cast<std::size_t>(table)],
                                           slowest_of(values, axial[a], place.slew_ns, place.load_pf).of(table),
                                           slowest_of(values, centre, place.slew_ns, place.load_pf).of(table)});
                }
            }
            const ShiftCheck check = check_shift(grid, samples, shift_share);
            const Grid index = grid_from(sweep.at("groups").at(g).at("index"));
            const ShiftStep step = next_shift_step(check, grid, index, static_cast<int>(record["rounds"].size()),
                                                   max_rounds, threshold);
            record["rounds"].push_back({{"sub_grid", grid_json(grid)},
                                        {"worst_share", check.worst_share},
                                        {"worst_at", check.worst_at},
                                        {"samples", check.samples},
                                        {"added_slews_ns", step.slews_ns},
                                        {"added_loads_pf", step.loads_pf}});
            if (!step.settled) {
                record["sub_grid"] = grid_json(merge_points(grid, step.slews_ns, step.loads_pf));
            } else {
                record["settled"] = true;
                record["worst_share"] = check.worst_share;
                record["within_threshold"] = step.within;
            }
        }
    }
    ws.write_json(path, state);
    std::sort(runs.begin(), runs.end());
    runs.erase(std::unique(runs.begin(), runs.end()), runs.end());
    ws.write_runs(ws.work(cell) + "/surface.runs", runs);
    bool settled = true;
    for (const auto& group : state["groups"]) settled = settled && group.at("settled").get<bool>();
    std::cout << cell << ": design " << design.name << ", "
              << (settled ? "sub-grid settled" : std::to_string(runs.size()) + " decks to run") << "\n";
    return settled && runs.empty();
}

}  // namespace approxeffort
