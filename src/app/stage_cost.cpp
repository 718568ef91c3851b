// ============================================================================
// stage_cost.cpp : CI stage costs of a sample from its runs
// ============================================================================
#include "app/flow.hpp"

#include <algorithm>
#include <cstdio>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "app/stages.hpp"
#include "app/unseen_plan.hpp"
#include "doe/designs.hpp"
#include "study/ci_cost.hpp"
#include "study/transient_count.hpp"
#include "check/unseen.hpp"
#include "spice/cache.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

// ----------------------------------------------------------------------------
// measured figures of named runs
// ----------------------------------------------------------------------------

// bash .ci/run on a fresh clone of commit 3872f99, pinned to 2 cores. Its
// signoff runs judged two cell libraries in each configuration.
const char* ci_run = "CI run, 3872f99";
constexpr double build_cpu_s         = 474;
constexpr double build_elapsed_s     = 247;
constexpr double signoff_cpu_s       = 16;
constexpr double signoff_elapsed_s   = 12;
constexpr int    signoff_libraries   = 4;
constexpr double pending_cpu_s       = 0;
constexpr double pending_elapsed_s   = 0;

// make check-second at commit 55f1b97 on the models of the phase-4 sample,
// with the build of its program
const char* second_run = "check-second, 55f1b97";
constexpr double second_cpu_s        = 47;
constexpr double second_elapsed_s    = 28;

// ----------------------------------------------------------------------------
// plan
// ----------------------------------------------------------------------------

constexpr int    ci_cores            = 2;
constexpr int    ci_minutes          = 60;
constexpr int    least_margin_min    = 5;
constexpr double budget_headroom     = 0.25;

// the two circuits of the spread section, by their cells
const std::vector<std::pair<const char*, std::vector<std::string>>> chain_circuits = {
    {"series", {"bufinv_8", "a21oi_1", "mux2i_1"}},
    {"reconvergent", {"bufinv_8", "inv_1", "a21oi_1"}}};

std::string short_name(const std::string& cell) {
    const auto at = cell.rfind("__");
    return at == std::string::npos ? cell : cell.substr(at + 2);
}

struct CellRuns {
    std::string label;
    Recognition recognition;
    json sweep, surface;
    CellCount count;
    std::vector<DeckCount> decks;        // each hash once
    std::vector<double> bench_cpu_s;     // truth and pin capacitance decks
    std::vector<std::vector<int>> design_states;
};

CellRuns read_cell(const Workspace& ws, const std::string& cell, const std::string& design) {
    CellRuns runs;
    runs.label = short_name(cell);
    runs.recognition = load_recognition(ws, cell);
    runs.sweep = ws.read_json(ws.work(cell) + "/sweep.json");
    runs.surface = ws.read_json(surface_path(ws, cell, design));
    std::vector<std::size_t> states;
    for (const auto& group : runs.recognition.groups) states.push_back(group.states.size());
    try {
        runs.count = count_transients(runs.sweep, runs.surface, states);
    } catch (const std::exception& error) {
        throw std::runtime_error(cell + ": " + error.what());
    }

    std::set<std::string> seen;
    for (const auto& [stage, file] : {std::pair<std::string, const json*>{"sweep", &runs.sweep},
                                      std::pair<std::string, const json*>{"surface", &runs.surface}})
        for (const auto& record : file->at("decks")) {
            const DeckCount deck = read_deck_count(record, stage, states);
            if (seen.insert(deck.hash).second) runs.decks.push_back(deck);
        }
    for (const auto& group : runs.surface.at("groups")) runs.design_states.push_back(group.at("states").get<std::vector<int>>());

    for (const char* list : {"/truth.runs", "/pincap.runs"})
        for (const auto& hash : ws.read_runs(ws.work(cell) + list))
            runs.bench_cpu_s.push_back(read_cpu_file(ws.build + "/runs/" + hash + "/cpu.txt").cpu_s());
    return runs;
}

// gate positions and decks of one group, by the gate's own span rule
struct GateCount {
    long transients = 0, decks = 0, longest = 0, positions = 0, nodes = 0;
};

GateCount gate_count(const json& sweep_group, const json& surface_group) {
    const Grid sub_grid = grid_from(surface_group.at("sub_grid"));
    const Grid index = grid_from(sweep_group.at("index"));
    const auto edges = edge_positions(sub_grid, index);
    const auto interior = interior_positions(sub_grid, index);
    GateCount count;
    for (const auto& span : unseen_spans(sub_grid, edges, interior, unseen_count)) {
        const long passes = static_cast<long>(span.points.size() * span.slews_ns.size() * span.loads_pf.size());
        count.transients += passes;
        count.longest = std::max(count.longest, passes);
        ++count.decks;
    }
    count.positions = static_cast<long>(edges.size() + interior.size());
    count.nodes = static_cast<long>(sub_grid.slews_ns.size() * sub_grid.loads_pf.size());
    return count;
}

}  // namespace

bool stage_cost(const Workspace& ws, const std::vector<std::string>& arguments, const std::string& command) {
    // [--design NAME] [--committed CELL,...] CELL...
    std::string design = default_design;
    std::vector<std::string> cells, committed;
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        if (arguments[i] == "--design" && i + 1 < arguments.size()) {
            design = make_design(arguments[++i]).name;
        } else if (arguments[i] == "--committed" && i + 1 < arguments.size()) {
            std::istringstream list(arguments[++i]);
            std::string cell;
            while (std::getline(list, cell, ','))
                if (!cell.empty()) committed.push_back(full_cell_name(cell));
        } else if (arguments[i].rfind("--", 0) == 0) {
            throw std::runtime_error("cost: unknown option " + arguments[i]);
        } else {
            cells.push_back(full_cell_name(arguments[i]));
        }
    }
    if (cells.empty()) throw std::runtime_error("cost takes one or more cells");
    std::vector<CellRuns> sample;
    for (const auto& cell : cells) sample.push_back(read_cell(ws, cell, design));

    // rates from every recorded arc deck
    std::vector<TimedDeck> timed;
    double measured_arc_cpu = 0;
    for (const auto& runs : sample)
        for (const auto& deck : runs.decks) {
            const CpuTimes times = read_cpu_file(ws.build + "/runs/" + deck.hash + "/cpu.txt");
            timed.push_back({deck.hash, runs.label, deck.kind, deck.transients, times.cpu_s()});
            measured_arc_cpu += times.cpu_s();
        }
    const RateFit fit = fit_rates(timed);
    const double load = fit.load_s;
    double slowest_rate = 0;
    for (const auto& entry : fit.cells) slowest_rate = std::max(slowest_rate, entry.second.per_transient_s);

    // stage 1
    std::vector<CostStage> stages;
    stages.push_back({"deps, build, unit tests", {measured_part("deps, build, unit tests", ci_run, build_cpu_s,
                                                                build_elapsed_s)}});

    // stage 2
    CostStage models{"nominal sweep, design, shift check, fit for the sample", {}};
    for (const auto& runs : sample) {
        for (const char* kind : {"sweep", "design", "shift"}) {
            long transients = 0, decks = 0, longest = 0;
            for (const auto& deck : runs.decks)
                if (deck.kind == kind) {
                    transients += deck.transients;
                    longest = std::max(longest, deck.transients);
                    ++decks;
                }
            const std::string name = std::string(kind) == "sweep"    ? "nominal sweep"
                                     : std::string(kind) == "design" ? "design"
                                                                     : "shift check";
            models.parts.push_back(simulated_part(name, runs.label, "recorded", transients, decks, longest,
                                                  fit.rate(runs.label).per_transient_s, load));
        }
        models.parts.push_back(recorded_part("truth table, pin capacitance", runs.label, "measured", runs.bench_cpu_s));
    }
    std::vector<double> device_cpu;
    for (const auto& hash : ws.read_runs(ws.build + "/work/vth.runs"))
        device_cpu.push_back(read_cpu_file(ws.build + "/runs/" + hash + "/cpu.txt").cpu_s());
    models.parts.push_back(recorded_part("device bench", "", "measured", device_cpu));
    stages.push_back(models);

    // stage 3: the gate now, later checks as estimates
    CostStage checks{"unseen points, Liberty, second computations, playback, Monte Carlo, chains", {}};
    std::map<std::string, long> design_state_count;
    for (const auto& runs : sample) {
        GateCount gate;
        LaterCounts later, longest;
        long states = 0;
        for (std::size_t g = 0; g < runs.design_states.size(); ++g) {
            const GateCount group = gate_count(runs.sweep.at("groups").at(g), runs.surface.at("groups").at(g));
            const LaterCounts per_state = later_counts(group.nodes, group.positions);
            for (std::size_t s = 0; s < runs.design_states[g].size(); ++s) {
                gate.transients += group.transients;
                gate.decks += group.decks;
                gate.longest = std::max(gate.longest, group.longest);
                later.playback += per_state.playback;
                later.playback_decks += per_state.playback_decks;
                later.sigma += per_state.sigma;
                later.sigma_decks += per_state.sigma_decks;
                later.committed += per_state.committed;
                later.committed_decks += per_state.committed_decks;
                later.monte_carlo += per_state.monte_carlo;
                later.monte_carlo_decks += per_state.monte_carlo_decks;
                longest.playback = std::max(longest.playback, per_state.playback);
                longest.sigma = per_state.sigma;
                longest.committed = per_state.committed;
                longest.monte_carlo = per_state.monte_carlo;
                ++states;
            }
        }
        design_state_count[runs.label] = states;
        const double rate = fit.rate(runs.label).per_transient_s;
        checks.parts.push_back(
            simulated_part("unseen points", runs.label, "span rule", gate.transients, gate.decks, gate.longest, rate, load));
        checks.parts.push_back(simulated_part("slow3s playback", runs.label, "estimate", later.playback,
                                              later.playback_decks, longest.playback, rate, load));
        checks.parts.push_back(simulated_part("slow3s sigma", runs.label, "estimate", later.sigma, later.sigma_decks,
                                              longest.sigma, rate, load));
        checks.parts.push_back(simulated_part("committed points", runs.label, "estimate", later.committed,
                                              later.committed_decks, longest.committed, rate, load));
        checks.parts.push_back(simulated_part("Monte Carlo", runs.label, "estimate", later.monte_carlo,
                                              later.monte_carlo_decks, longest.monte_carlo, rate, load));
    }
    // committed cells outside the sample: every side state, at the slowest rate
    for (const auto& cell : committed) {
        const Recognition recognition = load_recognition(ws, cell);
        long states = 0;
        for (const auto& group : recognition.groups) states += static_cast<long>(group.states.size());
        const LaterCounts one = later_counts(4, 0);
        checks.parts.push_back(simulated_part("committed points", short_name(cell), "estimate", states * one.committed,
                                              states * one.committed_decks, one.committed, slowest_rate, load));
    }
    for (const auto& [circuit, members] : chain_circuits) {
        double rate = 0;
        for (const auto& member : members) {
            if (std::none_of(sample.begin(), sample.end(), [&](const CellRuns& runs) { return runs.label == member; }))
                throw std::runtime_error(std::string("the ") + circuit + " chain needs " + member + " in the sample");
            rate += fit.rate(member).per_transient_s;
        }
        const ChainCounts chain = chain_counts(1);
        checks.parts.push_back(simulated_part("chains", circuit, "estimate", chain.transients, chain.decks,
                                              monte_carlo_samples, rate, load));
    }
    checks.parts.push_back(measured_part("second computations", second_run, second_cpu_s, second_elapsed_s));
    stages.push_back(checks);

    // stage 4: signoff grows with the libraries it judges, and each planted
    // fault runs the check that catches it once more
    const int libraries = static_cast<int>(2 * cells.size() + committed.size());
    const double scale = static_cast<double>(libraries) / signoff_libraries;
    const double device_deck_cpu = device_cpu.front();
    stages.push_back({"both signoff runs with their faults",
                      {measured_part("signoff, " + std::to_string(libraries) + " libraries", "estimate",
                                     signoff_cpu_s * scale, signoff_elapsed_s * scale),
                       measured_part("planted faults", "estimate", device_deck_cpu + second_cpu_s,
                                     device_deck_cpu + second_elapsed_s)}});
    stages.push_back({"pending list", {measured_part("pending list", ci_run, pending_cpu_s, pending_elapsed_s)}});

    const CostPlan plan = plan_budgets(stages, ci_cores, ci_minutes, least_margin_min, budget_headroom);

    // report
    std::ostringstream text;
    std::string names;
    for (const auto& runs : sample) names += (names.empty() ? "" : " ") + runs.label;
    text << "approxeffort CI cost of the sample " << names << " on " << ci_cores << " cores\n"
         << "Generated file, do not edit: written by " << command << ".\n"
         << ws.deck_context().ngspice << ", kit models and netlist sha256 " << ws.deck_context().kit_digest << "\n\n";

    text << "Sample from recognition and the design's stage files (design " << design << ")\n";
    char line[256];
    std::snprintf(line, sizeof line, "  %-10s %7s %12s %14s %10s %10s %10s\n", "cell", "groups", "side states",
                  "design states", "sweep", "design", "shift");
    text << line;
    for (const auto& runs : sample) {
        long states = 0;
        for (const auto& group : runs.recognition.groups) states += static_cast<long>(group.states.size());
        std::snprintf(line, sizeof line, "  %-10s %7zu %12ld %14ld %10ld %10ld %10ld\n", runs.label.c_str(),
                      runs.recognition.groups.size(), states, design_state_count[runs.label], runs.count.sweep(),
                      runs.count.design(), runs.count.shift());
        text << line;
    }
    text << "\n";

    text << "Rates from the cpu.txt of " << fit.decks << " nominal sweep, design and shift-check decks, "
         << format_number_as("%.0f", measured_arc_cpu) << " s of CPU\n"
         << "(run sha256 " << fit.run << "), fitted as\n"
         << "CPU = load + transients x rate of the cell: model load " << format_number_as("%.2f", load)
         << " s a deck, RMS residual " << format_number_as("%.2f", fit.rms_residual_s) << " s.\n";
    std::snprintf(line, sizeof line, "  %-10s %7s %11s %9s %11s\n", "cell", "decks", "transients", "CPU s", "rate s");
    text << line;
    for (const auto& [cell, rate] : fit.cells) {
        std::snprintf(line, sizeof line, "  %-10s %7d %11ld %9.0f %11.4f\n", cell.c_str(), rate.decks, rate.transients,
                      rate.cpu_s, rate.per_transient_s);
        text << line;
    }
    text << "  Residual by deck kind, mean and worst:";
    for (const auto& [kind, residual] : fit.kinds)
        text << " " << kind << " " << format_number_as("%+.2f", residual.mean_s) << " and " << format_number_as("%+.2f", residual.worst_s)
             << " s (" << residual.decks << ")";
    text << "\n\n";

    text << "Recorded counts are the decks of each cell's stage files, and the unseen points follow the gate's span\n"
         << "rule on the settled sub-grids. Measured parts are the cpu.txt of their decks or the named run. The\n"
         << "estimates run one deck per design state and check. The slow3s playback takes one transient per edge at\n"
         << "every sub-grid node and gate position, the sigma check 9 points at 2 entries, the committed points 4\n"
         << "entries per edge (every side state of a committed cell outside the sample, at the slowest rate) and\n"
         << "the Monte Carlo " << monte_carlo_samples << " samples at " << monte_carlo_entries
         << " entries. Each chain runs " << monte_carlo_samples << " samples with independent and with shared\n"
         << "factors and one timed path, at the sum of its cells' rates. Signoff is scaled by the libraries it\n"
         << "judges, and the planted faults run the device bench and the second computations again. The fit,\n"
         << "Liberty and merge steps run no ngspice and are not costed. The sigma check, the Monte Carlo and the\n"
         << "chains run two transients a pass, one per output edge. Not yet costed: the window check of stage 3\n"
         << "(two decks a group) and the build of the program in each planted-fault copy.\n\n";

    for (const auto& row : cost_lines(plan)) text << row << "\n";
    const std::size_t slowest = slowest_stage(plan);
    text << "The longest stage is " << plan.stages[slowest].name << ".\n";

    write_text(ws.root + "/reports/ci_cost.txt", text.str());
    std::cout << text.str();
    return plan.fits;
}

}  // namespace approxeffort
