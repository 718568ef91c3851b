// ============================================================================
// stage_slow3s_checks.cpp : slow3s playback, sigma check and use
// ============================================================================
#include "app/flow.hpp"
#include "app/stages.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "app/transient_report.hpp"
#include "check/dcalc.hpp"
#include "check/playback.hpp"
#include "check/slow3s_sigma.hpp"
#include "check/slow3s_use.hpp"
#include "check/unseen.hpp"
#include "common/units.hpp"
#include "fit/slow_point.hpp"
#include "fit/surrogate.hpp"
#include "liberty/entries.hpp"
#include "liberty/parser.hpp"
#include "spice/cache.hpp"

namespace approxeffort {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

std::string key_of(const TimingGroup& group) {
    return group.related_pin + "-" + group.output + ":" + sense_name(group.sense);
}

// the given blocks for every design state of every group
DeckSet emit_for_states(const Workspace& ws, const Recognition& recognition, const Subcircuit& sub,
                          const FactorTable& factors, const json& model,
                          const std::function<std::vector<StepBlock>(std::size_t, int)>& blocks_of) {
    DeckSet decks;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g)
        for (int s : model.at("groups").at(g).at("design_states").get<std::vector<int>>())
            decks.add(ws, emit_step_decks(ws, sub, factors, g, s, blocks_of(g, s)));
    decks.finish();
    return decks;
}

ArcBench one_place(const Workspace& ws, const std::string& cell, const TimingGroup& group, std::size_t g, int s,
                   const std::vector<Coded>& points, double slew_ns, double load_pf) {
    ArcBench bench = make_bench(cell, group, group.states.at(static_cast<std::size_t>(s)));
    for (const Coded& x : points) bench.points.push_back({x});
    bench.slews_ns = {slew_ns};
    bench.loads_pf = {load_pf};
    apply_windows(ws, cell, g, static_cast<std::size_t>(s), bench);
    return bench;
}

// verdict json in the form of the unseen gate's, with each group's pending key
json verdict_json(const std::string& cell, const Recognition& recognition, const GateVerdict& verdict,
                  const DeckSet& decks, std::size_t samples) {
    json result = {{"cell", cell},
                   {"pass", verdict.pass},
                   {"worst_share", verdict.worst_share},
                   {"samples", samples},
                   {"decks", decks.hashes.size()},
                   {"run", decks.run},
                   {"groups", json::array()}};
    for (const auto& worst : verdict.worst) {
        const auto group = std::find_if(recognition.groups.begin(), recognition.groups.end(),
                                        [&](const TimingGroup& candidate) { return group_label(candidate) == worst.group; });
        if (group == recognition.groups.end()) throw std::runtime_error(cell + ": no timing group " + worst.group);
        json item = gate_sample_json(worst.at);
        item.update({{"group", worst.group}, {"key", key_of(*group)}, {"edge", worst.edge}, {"share", worst.share}});
        result["groups"].push_back(item);
    }
    return result;
}

bool left_out_of_slow3s(const Workspace& ws, const std::string& cell, const std::string& step) {
    if (!fs::exists(slow3s_candidate(ws, cell, ".left_out"))) return false;
    ws.write_json(ws.work(cell) + "/" + step + ".json", {{"cell", cell}, {"left_out", true}});
    std::cout << cell << ": no slow3s candidate (" << read_text(slow3s_candidate(ws, cell, ".left_out")) << ")";
    return true;
}

std::string position_text(const GatePosition& position) {
    return format_number_as("%.5g", position.slew_ns) + " ns, " + format_number_as("%.5g", position.load_pf * 1e3) +
           " fF";
}

}  // namespace

// ============================================================================
// playback
// ============================================================================

bool stage_playback(const Workspace& ws, const std::string& cell) {
    if (left_out_of_slow3s(ws, cell, "playback")) return true;
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const json model = ws.read_json(ws.build + "/model/" + cell + ".json");
    const json points = ws.read_json(slow3s_candidate(ws, cell, ".points.json"));
    const std::string library = ws.build + "/work/slow3s/approxeffort_slow3s.lib";
    if (model.at("groups").size() != recognition.groups.size() || points.at("groups").size() != recognition.groups.size())
        throw std::runtime_error(cell + ": model, points and recognition differ in their timing groups");

    // the point of each place and table: recorded at index entries, from the
    // model's gradient off the index
    struct Place {
        GatePosition position;
        std::array<Coded, 4> x;
    };
    std::vector<std::vector<Place>> places(recognition.groups.size());
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const json& group = model.at("groups").at(g);
        const Grid index = grid_from(group.at("index"));
        for (const GatePosition& position : playback_positions(index)) {
            Place place{position, {}};
            for (int q = 0; q < 4; ++q) {
                if (position.kind == "grid") {
                    const std::size_t i = approxeffort::position(index.slews_ns, position.slew_ns);
                    const std::size_t j = approxeffort::position(index.loads_pf, position.load_pf);
                    place.x[q] = points.at("groups").at(g).at("tables").at(table_names[q]).at("points").at(i).at(j)
                                     .get<Coded>();
                } else {
                    const TableSurrogate table = surrogate_from_json(group.at("surrogate").at(table_names[q]));
                    place.x[q] = slow_point(table, position.slew_ns, position.load_pf).x;
                }
            }
            places[g].push_back(place);
        }
    }

    // decks: one block per place, with the points of its four tables
    const DeckSet decks = emit_for_states(ws, recognition, sub, factors, model, [&](std::size_t g, int s) {
        std::vector<StepBlock> blocks;
        for (const Place& place : places[g]) {
            std::vector<Coded> distinct;
            for (const Coded& x : place.x)
                if (std::find(distinct.begin(), distinct.end(), x) == distinct.end()) distinct.push_back(x);
            blocks.push_back({"slow3s_playback", one_place(ws, cell, recognition.groups[g], g, s, distinct,
                                                           place.position.slew_ns, place.position.load_pf)});
        }
        return blocks;
    });
    ws.write_runs(ws.work(cell) + "/playback.runs", decks.missing);
    if (!decks.missing.empty()) {
        std::cout << cell << ": " << decks.missing.size() << " slow3s playback decks to run\n";
        return false;
    }

    // OpenSTA on the merged slow3s library
    std::vector<DcalcQuery> queries;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g)
        for (const Place& place : places[g])
            queries.push_back({cell, recognition.groups[g].related_pin, recognition.groups[g].output,
                               sense_name(recognition.groups[g].sense), place.position.slew_ns,
                               place.position.load_pf});
    const std::vector<DcalcValues> sta = run_dcalc(library, queries, ws.work(cell) + "/playback_sta");

    // OpenSTA against direct ngspice
    std::vector<GateSample> samples;
    std::size_t query = 0;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        const auto runs = state_runs(ws, sub, cell, group, g, model.at("groups").at(g).at("design_states").get<std::vector<int>>(),
                                     factors, decks.records);
        for (const Place& place : places[g]) {
            const DcalcValues& values = sta.at(query++);
            const double table_values[4] = {values.rise_delay_ns, values.rise_slew_ns, values.fall_delay_ns,
                                            values.fall_slew_ns};
            for (int q = 0; q < 4; ++q)
                samples.push_back(table_sample(
                    group_label(group), q, place.x[q], place.position, table_values[q],
                    slowest_of(runs, place.x[q], place.position.slew_ns, place.position.load_pf).of(q)));
        }
    }
    const GateVerdict verdict = judge_unseen(samples);
    ws.write_json(ws.work(cell) + "/playback.json", verdict_json(cell, recognition, verdict, decks, samples.size()));

    std::ostringstream report;
    report << "approxeffort slow3s playback, " << cell << "\n"
           << "Generated by approxeffort playback; OpenSTA report_dcalc on the merged slow3s library against direct\n"
           << "ngspice, slowest design state, at the recorded point of each index entry and at the point of the\n"
           << "model's gradient off the index. Bound 5% or 2 ps, whichever is larger.\n"
           << samples.size() << " comparisons, " << decks.hashes.size() << " decks (digest " << decks.run << "), "
           << ws.deck_context().ngspice << ".\n\n"
           << "Places of every group: index corners and middle; off in slew, off in load, off in both, last interval\n";
    for (const auto& place : places.front()) report << "  " << place.position.kind << "  " << position_text(place.position) << "\n";
    report << "\n"
           << gate_report_tail(ws, {{"slow3s playback", decks.records.get<std::vector<json>>()}}, verdict, "Playback");
    write_text(ws.build + "/reports/" + cell + ".playback.txt", report.str());
    std::cout << report.str();
    return true;
}

// ============================================================================
// sigma check
// ============================================================================

bool stage_sigma(const Workspace& ws, const std::string& cell) {
    if (left_out_of_slow3s(ws, cell, "sigma")) return true;
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const json model = ws.read_json(ws.build + "/model/" + cell + ".json");
    const LibertyGroup slow_library = parse_liberty_file(slow3s_candidate(ws, cell, ".lib"));
    if (model.at("groups").size() != recognition.groups.size())
        throw std::runtime_error(cell + ": model and recognition differ in their timing groups");

    // nominal and the eight axial points at two entries off the sub-grid nodes
    std::vector<Coded> points{{0, 0, 0, 0}};
    for (std::size_t k = 0; k < 4; ++k)
        for (double level : {1.0, -1.0}) {
            Coded x{0, 0, 0, 0};
            x[k] = level;
            points.push_back(x);
        }
    std::vector<std::vector<GatePosition>> entries;
    for (const json& group : model.at("groups")) {
        const Grid index = grid_from(group.at("index"));
        const SigmaEntries chosen = sigma_entries(index, grid_from(group.at("sub_grid")));
        entries.push_back({{index.slews_ns[chosen.middle.first], index.loads_pf[chosen.middle.second], "middle"},
                           {index.slews_ns[chosen.slowest_slew.first], index.loads_pf[chosen.slowest_slew.second],
                            "slowest_slew"}});
    }
    const DeckSet decks = emit_for_states(ws, recognition, sub, factors, model, [&](std::size_t g, int s) {
        std::vector<StepBlock> blocks;
        for (const GatePosition& entry : entries[g])
            blocks.push_back({"slow3s_sigma", one_place(ws, cell, recognition.groups[g], g, s, points, entry.slew_ns,
                                                        entry.load_pf)});
        return blocks;
    });
    ws.write_runs(ws.work(cell) + "/sigma.runs", decks.missing);
    if (!decks.missing.empty()) {
        std::cout << cell << ": " << decks.missing.size() << " slow3s sigma decks to run\n";
        return false;
    }

    const json recorded_points = ws.read_json(slow3s_candidate(ws, cell, ".points.json"));
    const AccuracyBound bound;
    std::vector<GateSample> samples;
    std::ostringstream lines, direction_lines;
    struct DirectionWorst {
        std::string group, key, edge, quantity, place;
        double share = -1, cosine = 0;
    };
    std::vector<DirectionWorst> direction_worst;
    char line[400];
    std::snprintf(line, sizeof line, "  %-26s %-16s %-12s %9s %9s %9s %9s %9s %7s %9s %7s\n", "group", "table", "entry",
                  "nominal", "3 sigma", "nom+3s", "slow3s", "model 3s", "share", "curve ps", "curve");
    lines << line;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        const json& group_json = model.at("groups").at(g);
        const auto runs =
            state_runs(ws, sub, cell, group, g, group_json.at("design_states").get<std::vector<int>>(), factors,
                       decks.records);
        for (const GatePosition& entry : entries[g])
            for (int q = 0; q < 4; ++q) {
                AxialRuns axial;
                axial.nominal_ns = slowest_of(runs, points[0], entry.slew_ns, entry.load_pf).of(q);
                for (std::size_t k = 0; k < 4; ++k) {
                    axial.plus_ns[k] = slowest_of(runs, points[1 + 2 * k], entry.slew_ns, entry.load_pf).of(q);
                    axial.minus_ns[k] = slowest_of(runs, points[2 + 2 * k], entry.slew_ns, entry.load_pf).of(q);
                }
                const SigmaFigure figure = sigma_from_axial(axial);
                const double slow = table_entry(liberty_table(slow_library, cell, group.output, group.related_pin,
                                                              sense_name(group.sense), table_names[q]),
                                                entry.slew_ns, entry.load_pf);
                // the model's point and the share that curvature takes in the slow3s entry
                const SlowPoint point = slow_point(surrogate_from_json(group_json.at("surrogate").at(table_names[q])),
                                                   entry.slew_ns, entry.load_pf);
                samples.push_back(table_sample(group_label(group), q, point.x, entry, slow, figure.reference_ns));

                // the recorded point against the direction of the direct half differences
                const Grid index = grid_from(group_json.at("index"));
                const Coded recorded = recorded_points.at("groups").at(g).at("tables").at(table_names[q]).at("points")
                                           .at(position(index.slews_ns, entry.slew_ns))
                                           .at(position(index.loads_pf, entry.load_pf))
                                           .get<Coded>();
                const DirectionFigure direction = slow_point_direction(figure, recorded);
                std::snprintf(line, sizeof line, "  %-26s %-16s %-12s %9.3f  (%+.3f, %+.3f, %+.3f, %+.3f)  %7.4f  %s\n",
                              group_label(group).c_str(), table_names[q], entry.kind.c_str(), figure.three_sigma_ns * 1e3,
                              figure.half_differences_ns[0] * 1e3, figure.half_differences_ns[1] * 1e3,
                              figure.half_differences_ns[2] * 1e3, figure.half_differences_ns[3] * 1e3, direction.cosine,
                              direction.judged ? format_number_as("%.3f", direction.share).c_str() : "not judged");
                direction_lines << line;
                auto worst = std::find_if(direction_worst.begin(), direction_worst.end(), [&](const DirectionWorst& item) {
                    return item.group == group_label(group) && item.edge == edge_of(table_names[q]);
                });
                if (worst == direction_worst.end())
                    worst = direction_worst.insert(direction_worst.end(),
                                                   {group_label(group), key_of(group), edge_of(table_names[q]), "", "", -1, 0});
                if (direction.share > worst->share) {
                    worst->share = direction.share;
                    worst->cosine = direction.cosine;
                    worst->quantity = quantity_of(table_names[q]);
                    worst->place = std::string(table_names[q]) + " " + entry.kind + " " + position_text(entry);
                }

                const double curvature_ns = point.value_ns - point.nominal_ns - point.three_sigma_ns;
                const double limit = bound.at(Time::nanoseconds(figure.reference_ns)).in_nanoseconds();
                std::snprintf(line, sizeof line,
                              "  %-26s %-16s %-12s %9.3f %9.3f %9.3f %9.3f %9.3f %7.3f %9.3f %7.3f\n",
                              group_label(group).c_str(), table_names[q], entry.kind.c_str(), axial.nominal_ns * 1e3,
                              figure.three_sigma_ns * 1e3, figure.reference_ns * 1e3, slow * 1e3,
                              point.three_sigma_ns * 1e3, std::fabs(slow - figure.reference_ns) / limit,
                              curvature_ns * 1e3, curvature_ns / limit);
                lines << line;
            }
    }
    const GateVerdict verdict = judge_unseen(samples);
    ws.write_json(ws.work(cell) + "/sigma.json", verdict_json(cell, recognition, verdict, decks, samples.size()));

    // worst direction per group and edge
    json direction_json = {{"cell", cell}, {"run", decks.run}, {"groups", json::array()}};
    std::string direction_text;
    double direction_share = 0;
    for (const DirectionWorst& worst : direction_worst) {
        direction_json["groups"].push_back({{"group", worst.group}, {"key", worst.key}, {"edge", worst.edge},
                                            {"quantity", worst.quantity}, {"share", worst.share},
                                            {"cosine", worst.cosine}, {"place", worst.place}});
        direction_share = std::fmax(direction_share, worst.share);
        direction_text += worst.group + "  " + worst.edge + "  share " + format_number_as("%.3f", worst.share) +
                          "  cosine " + format_number_as("%.4f", worst.cosine) + "  " + worst.place + "\n";
    }
    ws.write_json(ws.work(cell) + "/direction.json", direction_json);

    std::ostringstream report;
    report << "approxeffort slow3s sigma check, " << cell << "\n"
           << "Generated by approxeffort sigma; the slow3s Liberty entry against direct ngspice nominal plus 3 sigma,\n"
           << "3 sigma being the root sum of squares of the half differences of the eight axial runs (sigma 1/3 coded),\n"
           << "slowest design state at each point, at a middle entry and a largest-slew entry off the sub-grid nodes.\n"
           << "Bound 5% or 2 ps of nominal plus 3 sigma. Model 3s is the surrogate's gradient length; curve is the\n"
           << "part of the slow3s entry that the surfaces' curvature adds beyond nominal plus that length, in ps and\n"
           << "as a share of the bound.\n"
           << samples.size() << " comparisons, " << decks.hashes.size() << " decks (digest " << decks.run << "), "
           << ws.deck_context().ngspice << ".\n\n"
           << "Entries (ps)\n"
           << lines.str() << "\n";
    report << gate_report_tail(ws, {{"slow3s sigma", decks.records.get<std::vector<json>>()}}, verdict, "Sigma check")
           << "\nDirection of the recorded point against the direct half differences (ps), judged where the direct\n"
           << "3 sigma is at least 1 ps; share (1 - cosine) / (1 - 0.9)\n"
           << direction_lines.str() << "\nWorst direction per group and edge\n"
           << direction_text << "\nDirection: " << (direction_share > 1.0 ? "MISS" : "PASS") << ", worst share "
           << format_number_as("%.3f", direction_share) << " of the limit\n";
    write_text(ws.build + "/reports/" + cell + ".sigma.txt", report.str());
    std::cout << report.str();
    return true;
}

}  // namespace approxeffort

namespace approxeffort {

// ============================================================================
// use
// ============================================================================

void stage_slow3s_use(const Workspace& ws, const std::string& cell) {
    const std::string folder = ws.build + "/cells/slow3s/";
    fs::create_directories(folder);
    for (const char* suffix : {".lib", ".points.json", ".left_out"}) fs::remove(folder + cell + suffix);
    const std::string prefix = "miss:" + cell + ":slow3s:";
    const auto listed = pending_keys(ws.root + "/signoff/pending", prefix);

    if (fs::exists(slow3s_candidate(ws, cell, ".left_out"))) {
        if (!listed.empty())
            throw std::runtime_error("signoff/pending row " + *listed.begin() + " names a cell that is out of tt");
        fs::copy_file(slow3s_candidate(ws, cell, ".left_out"), folder + cell + ".left_out");
        return;
    }

    // worst share of each group and edge in both gates
    const Recognition recognition = load_recognition(ws, cell);
    const std::vector<std::string> steps{"playback", "sigma", "direction"};
    std::vector<Slow3sFigure> figures;
    for (const std::string& step : steps) {
        const json verdict = ws.read_json(ws.work(cell) + "/" + step + ".json");
        for (const json& worst : verdict.at("groups"))
            figures.push_back({step, worst.at("key").get<std::string>(), worst.at("edge").get<std::string>(),
                               worst.at("quantity").get<std::string>(), worst.at("share").get<double>()});
    }
    std::vector<std::string> keys;
    for (const TimingGroup& group : recognition.groups) keys.push_back(key_of(group));
    std::set<std::string> listed_keys;
    for (const auto& key : listed) listed_keys.insert(key.substr(prefix.size()));
    std::vector<std::string> reasons;
    try {
        const auto faster =
            ws.read_json(slow3s_candidate(ws, cell, ".faster.json")).get<std::map<std::string, std::string>>();
        reasons = slow3s_misses(keys, steps, figures, faster, listed_keys);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(cell + ": " + error.what());
    }

    if (!reasons.empty()) {
        std::string text = cell + " is left out of the slow3s library:\n";
        for (const auto& reason : reasons) text += "  " + reason + "\n";
        write_text(folder + cell + ".left_out", text);
        std::cout << text;
        return;
    }
    fs::copy_file(slow3s_candidate(ws, cell, ".lib"), folder + cell + ".lib");
    fs::copy_file(slow3s_candidate(ws, cell, ".points.json"), folder + cell + ".points.json");
    std::cout << cell << ": " << folder << cell << ".lib\n";
}

}  // namespace approxeffort
