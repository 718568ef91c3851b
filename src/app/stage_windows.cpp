// ============================================================================
// stage_windows.cpp : windowed against fixed-window passes
// ============================================================================
#include "app/flow.hpp"

#include <algorithm>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "app/stages.hpp"
#include "app/transient_report.hpp"
#include "fit/states.hpp"
#include "study/time_step.hpp"
#include "check/window_check.hpp"
#include "spice/cache.hpp"

namespace approxeffort {

using nlohmann::json;

bool stage_windows(const Workspace& ws, const std::string& cell) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const json sweep = ws.read_json(ws.work(cell) + "/sweep.json");

    // one deck per group, on its slowest state, with a fixed and a windowed block
    struct Place {
        std::size_t group;
        int state;
        std::vector<json> decks;
    };
    std::vector<Place> places;
    std::vector<std::string> runs;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        Grid index;
        const auto states = nominal_states(ws, sub, cell, group, g, sweep, factors, index);
        const int s = states_used(slowest_state(states)).front();
        const Grid kit = grid_from(sweep.at("groups").at(g).at("kit_index"));
        ArcBench bench = make_bench(cell, group, group.states.at(static_cast<std::size_t>(s)));
        for (const auto& point : window_check_points()) bench.points.push_back({point});
        bench.slews_ns = window_check_places(kit.slews_ns);
        bench.loads_pf = window_check_places(kit.loads_pf);
        ArcBench fixed = bench;
        fixed.fixed_settle_scale = window_reference_settle;
        ArcBench windowed = bench;
        apply_windows(ws, cell, g, static_cast<std::size_t>(s), windowed);
        const auto records = emit_step_decks(ws, sub, factors, g, s, {{"fixed", fixed}, {"windowed", windowed}});
        for (const auto& record : records)
            if (!ws.has_results(record.at("hash").get<std::string>())) runs.push_back(record.at("hash").get<std::string>());
        places.push_back({g, s, records});
    }
    ws.write_runs(ws.work(cell) + "/windows.runs", runs);
    if (!runs.empty()) {
        std::cout << cell << ": " << runs.size() << " window-check decks to run\n";
        return false;
    }

    // figures of both runs at every place
    json cases = json::array();
    for (const auto& place : places) {
        const TimingGroup& group = recognition.groups[place.group];
        const json decks(place.decks);
        const auto fixed = state_runs(ws, sub, cell, group, place.group, {place.state}, factors, decks, "fixed");
        const auto windowed = state_runs(ws, sub, cell, group, place.group, {place.state}, factors, decks, "windowed");
        json hashes = json::array();
        for (const auto& deck : place.decks) hashes.push_back(deck.at("hash"));
        const Grid kit = grid_from(sweep.at("groups").at(place.group).at("kit_index"));
        for (const auto& point : window_check_points())
        for (double slew : window_check_places(kit.slews_ns))
            for (double load : window_check_places(kit.loads_pf)) {
                const Figures& a = fixed.front().at(point, slew, load);
                const Figures& b = windowed.front().at(point, slew, load);
                json figures_fixed = json::array(), figures_windowed = json::array();
                for (int q = 0; q < 4; ++q) {
                    figures_fixed.push_back(a.of(q) * 1e-9);
                    figures_windowed.push_back(b.of(q) * 1e-9);
                }
                cases.push_back({{"cell", cell},
                                 {"group", group_label(group)},
                                 {"state", state_label(group.states.at(static_cast<std::size_t>(place.state)))},
                                 {"x", point},
                                 {"slew_ns", slew},
                                 {"load_pf", load},
                                 {"fixed_s", figures_fixed},
                                 {"windowed_s", figures_windowed},
                                 {"decks", hashes}});
            }
    }
    json decks = json::array();
    for (const auto& place : places)
        for (const auto& deck : place.decks) decks.push_back(deck);
    ws.write_json(ws.work(cell) + "/windows.json", {{"cell", cell}, {"cases", cases}, {"decks", decks}});
    std::cout << cell << ": " << cases.size() << " window-check places read\n";
    return true;
}

bool stage_windows_report(const Workspace& ws, const std::vector<std::string>& cells) {
    std::vector<WindowCase> cases;
    std::vector<std::string> hashes;
    std::vector<StepRecords> steps;
    for (const auto& cell : cells) {
        const json record = ws.read_json(ws.work(cell) + "/windows.json");
        steps.push_back({"window check, " + cell.substr(cell.rfind("__") == std::string::npos ? 0 : cell.rfind("__") + 2),
                         record.at("decks").get<std::vector<json>>()});
        for (const auto& item : record.at("cases")) {
            WindowCase place;
            place.cell = item.at("cell").get<std::string>();
            place.group = item.at("group").get<std::string>();
            place.state = item.at("state").get<std::string>();
            place.x = item.at("x").get<std::array<double, 4>>();
            place.slew_ns = item.at("slew_ns").get<double>();
            place.load_pf = item.at("load_pf").get<double>();
            place.fixed = item.at("fixed_s").get<std::array<double, 4>>();
            place.windowed = item.at("windowed_s").get<std::array<double, 4>>();
            cases.push_back(place);
            for (const auto& hash : item.at("decks")) hashes.push_back(hash.get<std::string>());
        }
    }
    const WindowCheck check = check_windows(cases, time_step_share);
    std::sort(hashes.begin(), hashes.end());
    hashes.erase(std::unique(hashes.begin(), hashes.end()), hashes.end());
    std::string joined;
    for (const auto& hash : hashes) joined += hash + "\n";

    std::ostringstream report;
    report << "approxeffort window check\n"
           << "Generated by approxeffort windows-report; run " << sha256_hex(joined) << " (" << hashes.size()
           << " decks).\n"
           << "Each place runs once with a long fixed window (three times the fixed rule of 300 ps plus 100 kohm\n"
           << "times the load after each ramp) and\n"
           << "once windowed from the nominal sweep's edge times (the part of "
           << format_number_as("%g", window_edge_scale) << " times the edge past the ramp,\n"
           << format_number_as("%g", window_tail_scale) << " transitions at the smallest slew and "
           << format_number_as("%g", window_margin_s * 1e12) << " ps). Share: |windowed - fixed| over the bound "
           << "at the fixed figure; limit " << format_number_as("%.2f", time_step_share) << " (time-step share).\n\n";
    char line[256];
    std::snprintf(line, sizeof line, "%-26s %-22s %-12s %-14s %-10s %-11s %-8s %s\n", "cell", "group", "state", "x",
                  "slew ns", "load pF", "share", "worst figure");
    report << line;
    for (std::size_t item = 0; item < cases.size(); ++item) {
        const WindowCase& place = cases[item];
        char x[32];
        std::snprintf(x, sizeof x, "%g,%g,%g,%g", place.x[0], place.x[1], place.x[2], place.x[3]);
        std::snprintf(line, sizeof line, "%-26s %-22s %-12s %-14s %-10.5g %-11.5g %-8.4f %s\n", place.cell.c_str(),
                      place.group.c_str(), place.state.c_str(), x, place.slew_ns, place.load_pf,
                      check.cases[item].share, table_names[check.cases[item].figure]);
        report << line;
    }
    report << "\n";
    for (const auto& row : step_load_report(ws, steps)) report << row << "\n";
    const WindowCase& worst = cases[check.worst.item];
    report << "\nPlaces: " << cases.size() << ", at x = (2, 2, 2, 2), (2, -2, 2, -2) and (-2, 2, -2, 2)\n"
           << "Worst: " << format_number_as("%.4f", check.worst.share) << " of the bound, "
           << table_names[check.worst.figure] << ", " << worst.cell << " " << worst.group << ", "
           << format_number_as("%.5g", worst.slew_ns) << " ns, " << format_number_as("%.5g", worst.load_pf)
           << " pF (long window " << format_number_as("%.5g", worst.fixed[check.worst.figure] * 1e12) << " ps, windowed "
           << format_number_as("%.5g", worst.windowed[check.worst.figure] * 1e12) << " ps)\n"
           << "Window check: " << (check.pass ? "PASS" : "MISS") << "\n";
    std::ofstream out(ws.build + "/reports/windows.txt");
    out << report.str();
    if (!out) throw std::runtime_error("cannot write " + ws.build + "/reports/windows.txt");
    std::cout << report.str();
    return check.pass;
}

}  // namespace approxeffort
