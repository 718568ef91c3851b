// ============================================================================
// stage_unseen.cpp : unseen-point gate against direct ngspice
// ============================================================================
#include "app/flow.hpp"

#include <algorithm>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "app/stages.hpp"
#include "doe/designs.hpp"
#include "fit/surrogate.hpp"
#include "fit/unseen.hpp"
#include "spice/cache.hpp"
#include "spice/sweep_plan.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

// Latin-hypercube points of the gate: count, seed and the least coded distance
// from any design or shift-check point.
constexpr int unseen_count = 8;
constexpr std::uint64_t unseen_seed = 20260702;
constexpr double unseen_distance = 0.1;

bool on(const std::vector<double>& values, double value) {
    return std::any_of(values.begin(), values.end(), [&](double v) { return same_value(v, value); });
}

}  // namespace

bool stage_unseen(const Workspace& ws, const std::string& cell) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const json model = ws.read_json(ws.build + "/model/" + cell + ".json");
    if (model.at("groups").size() != recognition.groups.size())
        throw std::runtime_error(cell + ": model and recognition differ in their timing groups");

    // factor points away from the design and the shift check
    std::vector<Coded> avoid = model.at("design").at("points").get<std::vector<Coded>>();
    for (const auto& point : make_design("axial").points) avoid.push_back(point);
    const std::vector<Coded> points = latin_hypercube(unseen_count, unseen_seed, avoid, unseen_distance);

    // decks
    json decks = json::array();
    std::vector<std::string> runs;
    std::vector<std::vector<std::pair<GatePosition, std::vector<int>>>> places(recognition.groups.size());
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        const json& group_json = model.at("groups").at(g);
        const Grid sub_grid = grid_from(group_json.at("sub_grid"));
        const Grid index = grid_from(group_json.at("index"));
        const auto edges = edge_positions(sub_grid, index);
        const auto interior = interior_positions(sub_grid, index);
        const auto spans = unseen_spans(sub_grid, edges, interior, unseen_count);
        for (int s : group_json.at("design_states").get<std::vector<int>>())
            for (const auto& span : spans) {
                ArcBench bench = make_bench(cell, group, group.states.at(static_cast<std::size_t>(s)));
                std::vector<Coded> span_points;
                for (int k : span.points) span_points.push_back(points[static_cast<std::size_t>(k)]);
                for (const auto& point : span_points) bench.points.push_back({point});
                bench.slews_ns = span.slews_ns;
                bench.loads_pf = span.loads_pf;
                const std::string hash = ws.emit_deck(
                    write_arc_deck(ws.deck_template("arc.sp"), sub, bench, factors, ws.deck_context(), ws.conditions));
                decks.push_back(deck_record(hash, g, s, span.kind, span_points, span.slews_ns, span.loads_pf));
                if (!ws.has_results(hash)) runs.push_back(hash);
            }
        // the edge and last spans run every factor point
        for (const auto& position : edges) places[g].push_back({position, spans.front().points});
        for (const auto& position : interior)
            for (const auto& span : spans)
                if (span.kind == "unseen_interior" && on(span.slews_ns, position.slew_ns) &&
                    on(span.loads_pf, position.load_pf))
                    places[g].push_back({position, span.points});
    }
    std::sort(runs.begin(), runs.end());
    runs.erase(std::unique(runs.begin(), runs.end()), runs.end());
    ws.write_runs(ws.work(cell) + "/unseen.runs", runs);
    if (!runs.empty()) {
        std::cout << cell << ": " << runs.size() << " unseen-point decks to run\n";
        return false;
    }

    // direct runs against the surrogate
    std::vector<GateSample> samples;
    const char* edges_of[4] = {"rise", "rise", "fall", "fall"};
    const char* quantities_of[4] = {"delay", "transition", "delay", "transition"};
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        const json& group_json = model.at("groups").at(g);
        const auto values = state_runs(ws, sub, cell, group, g, group_json.at("design_states").get<std::vector<int>>(),
                                       factors, decks);
        std::vector<TableSurrogate> tables;
        for (const char* name : table_names) tables.push_back(surrogate_from_json(group_json.at("surrogate").at(name)));
        for (const auto& [position, indices] : places[g])
            for (int k : indices) {
                const Coded& x = points[static_cast<std::size_t>(k)];
                const Figures direct = slowest_of(values, x, position.slew_ns, position.load_pf);
                for (int q = 0; q < 4; ++q) {
                    GateSample sample;
                    sample.group = group_label(group);
                    sample.edge = edges_of[q];
                    sample.quantity = quantities_of[q];
                    sample.point = k;
                    sample.x = x;
                    sample.position = position;
                    sample.predicted_ns = tables[static_cast<std::size_t>(q)].predict(x, position.slew_ns, position.load_pf);
                    sample.direct_ns = direct.of(q);
                    samples.push_back(sample);
                }
            }
    }
    const GateVerdict verdict = judge_unseen(samples);

    // verdict and report
    std::vector<std::string> hashes;
    for (const auto& deck : decks) hashes.push_back(deck.at("hash").get<std::string>());
    std::sort(hashes.begin(), hashes.end());
    std::string joined;
    for (const auto& hash : hashes) joined += hash + "\n";
    json result = {{"cell", cell},
                   {"pass", verdict.pass},
                   {"worst_share", verdict.worst_share},
                   {"points", points},
                   {"seed", unseen_seed},
                   {"samples", samples.size() / 4},
                   {"decks", hashes.size()},
                   {"run", sha256_hex(joined)},
                   {"groups", json::array()}};
    for (const auto& worst : verdict.worst) {
        const std::size_t g = static_cast<std::size_t>(
            std::find_if(recognition.groups.begin(), recognition.groups.end(),
                         [&](const TimingGroup& group) { return group_label(group) == worst.group; }) -
            recognition.groups.begin());
        const TimingGroup& group = recognition.groups.at(g);
        result["groups"].push_back({{"group", worst.group},
                                    {"key", group.related_pin + "-" + group.output + ":" + sense_name(group.sense)},
                                    {"edge", worst.edge},
                                    {"share", worst.share},
                                    {"quantity", worst.at.quantity},
                                    {"point", worst.at.point},
                                    {"x", worst.at.x},
                                    {"slew_ns", worst.at.position.slew_ns},
                                    {"load_pf", worst.at.position.load_pf},
                                    {"kind", worst.at.position.kind},
                                    {"predicted_ns", worst.at.predicted_ns},
                                    {"direct_ns", *worst.at.direct_ns}});
    }
    ws.write_json(ws.work(cell) + "/unseen.json", result);

    std::ostringstream report;
    report << "approxeffort unseen-point gate, " << cell << "\n"
           << "Generated by approxeffort unseen; surrogate (approxeffort predict, design "
           << model.at("design").at("name").get<std::string>() << ") against direct ngspice, slowest design state.\n"
           << unseen_count << " Latin-hypercube factor points (seed " << unseen_seed << ", at least " << unseen_distance
           << " coded from every design and axial point); every point at the edge and last-interval positions,\n"
           << "one point in turn at one position inside every sub-grid cell. Bound 5% or 2 ps, whichever is larger.\n"
           << samples.size() / 4 << " comparisons of four figures, " << hashes.size() << " decks (digest "
           << result["run"].get<std::string>() << "), " << ws.deck_context().ngspice << ".\n\n"
           << "Factor points (coded x1 x2 x3 x4)\n";
    for (std::size_t k = 0; k < points.size(); ++k)
        report << "  " << k << ": " << format_number_as("%+.4f", points[k][0]) << " " << format_number_as("%+.4f", points[k][1]) << " "
               << format_number_as("%+.4f", points[k][2]) << " " << format_number_as("%+.4f", points[k][3]) << "\n";
    report << "\nWorst error per group and edge\n" << format_verdict(verdict) << "\n"
           << "Gate: " << (verdict.pass ? "PASS" : "MISS") << ", worst share " << format_number_as("%.3f", verdict.worst_share)
           << " of the bound\n";
    write_text(ws.build + "/reports/" + cell + ".unseen.txt", report.str());
    std::cout << report.str();
    return true;
}

}  // namespace approxeffort
