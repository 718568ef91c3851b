// ============================================================================
// stage_cost.cpp : CI stage costs of the sample from its runs
// ============================================================================
#include "app/flow.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "app/stages.hpp"
#include "app/unseen_plan.hpp"
#include "doe/designs.hpp"
#include "liberty/header.hpp"
#include "study/ci_cost.hpp"
#include "study/transient_count.hpp"
#include "check/unseen.hpp"
#include "check/window_check.hpp"
#include "spice/cache.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

// ----------------------------------------------------------------------------
// measured figures of named runs
// ----------------------------------------------------------------------------

// bash .ci/run on a fresh clone of commit 61bc084, pinned to 2 cores with an
// empty HOME while other jobs ran on the machine's other cores. Its signoff
// runs judged three cell libraries in each configuration.
const std::string ci_commit = "61bc084";
const std::string ci_run = "CI run, " + ci_commit;
constexpr double build_cpu_s         = 607;
constexpr double build_elapsed_s     = 345;
constexpr double signoff_cpu_s       = 19;
constexpr double signoff_elapsed_s   = 13;
constexpr int    signoff_libraries   = 6;
constexpr double pending_cpu_s       = 0;
constexpr double pending_elapsed_s   = 0;

// The same run's second and third stages, printed beside the costing; they
// enter no budget.
constexpr double models_cpu_s        = 3015;
constexpr double models_elapsed_s    = 1606;
constexpr double checks_cpu_s        = 325;
constexpr double checks_elapsed_s    = 196;

// make check-second at commit 55f1b97, with the build of its program. The CI
// run gives check-second no time of its own.
const char* second_run = "check-second, 55f1b97";
constexpr double second_cpu_s        = 47;
constexpr double second_elapsed_s    = 28;

// The make check-second compile of tests/second/second_checks.cpp alone at
// commit 535187a, mean of two runs on a shared 8-core machine under a load of
// 14. It stands for the build of one small check program in a fault's copy.
const char* check_build_run = "g++ second_checks, 535187a";
constexpr double check_build_cpu_s     = 15.0;
constexpr double check_build_elapsed_s = 15.2;

// ----------------------------------------------------------------------------
// plan
// ----------------------------------------------------------------------------

constexpr int    ci_cores            = 2;
constexpr int    ci_minutes          = 60;
constexpr int    least_margin_min    = 5;
constexpr double budget_headroom     = 0.25;

std::string short_name(const std::string& cell) {
    const auto at = cell.rfind("__");
    return at == std::string::npos ? cell : cell.substr(at + 2);
}

// ----------------------------------------------------------------------------
// recorded runs of one cell
// ----------------------------------------------------------------------------

struct CellRuns {
    std::string cell, label;
    Recognition recognition;
    json sweep, surface, model;
    CellCount count;
    std::vector<DeckCount> decks;        // each hash once
    std::vector<std::string> fixed;      // hashes of the kit-index decks with the fixed window
    std::vector<double> bench_cpu_s;     // truth and pin capacitance decks
    std::vector<std::vector<int>> design_states;
    std::vector<std::string> window_decks;   // recorded window check, when it has run
};

bool only_fixed_blocks(const json& record) {
    for (const auto& block : record.at("blocks"))
        if (block.at("kind") != "fixed") return false;
    return true;
}

CellRuns read_cell(const Workspace& ws, const std::string& cell, const std::string& design) {
    CellRuns runs;
    runs.cell = cell;
    runs.label = short_name(cell);
    runs.recognition = load_recognition(ws, cell);
    runs.sweep = ws.read_json(ws.work(cell) + "/sweep.json");
    runs.surface = ws.read_json(surface_path(ws, cell, design));
    runs.model = ws.read_json(ws.build + "/model/" + cell + ".json");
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
            if (!seen.insert(deck.hash).second) continue;
            runs.decks.push_back(deck);
            if (stage == "sweep" && only_fixed_blocks(record)) runs.fixed.push_back(deck.hash);
        }
    for (const auto& group : runs.surface.at("groups")) runs.design_states.push_back(group.at("states").get<std::vector<int>>());

    for (const char* list : {"/truth.runs", "/pincap.runs"})
        for (const auto& hash : ws.read_runs(ws.work(cell) + list))
            runs.bench_cpu_s.push_back(read_cpu_file(ws.build + "/runs/" + hash + "/cpu.txt").cpu_s());

    const std::string windows = ws.work(cell) + "/windows.json";
    if (std::filesystem::exists(windows)) {
        const json record = ws.read_json(windows);
        std::set<std::string> hashes;
        for (const auto& item : record.at("cases"))
            for (const auto& hash : item.at("decks")) hashes.insert(hash.get<std::string>());
        runs.window_decks.assign(hashes.begin(), hashes.end());
    }
    return runs;
}

// ----------------------------------------------------------------------------
// counts of one cell's checks
// ----------------------------------------------------------------------------

// decks of one part, summed over group states
struct PartCount {
    long transients = 0, decks = 0, longest = 0;
    void add(const StepCount& step, long times) {
        transients += times * step.transients;
        decks += times * step.decks;
        if (times > 0) longest = std::max(longest, step.longest);
    }
};

struct CheckCounts {
    PartCount gate, playback, sigma, monte_carlo;
    long design_states = 0;
};

// The gate's own plan from the model, one step per design state, and the
// later checks on the same states.
CheckCounts check_counts(const CellRuns& runs) {
    const UnseenPlan plan = plan_unseen(runs.model);
    if (plan.groups.size() != runs.design_states.size())
        throw std::runtime_error(runs.cell + ": model and surface file differ in their timing groups");
    CheckCounts counts;
    for (std::size_t g = 0; g < plan.groups.size(); ++g) {
        const UnseenGroup& group = plan.groups[g];
        if (group.states != runs.design_states[g])
            throw std::runtime_error(runs.cell + ": model and surface file differ in the design states of group " +
                                     std::to_string(g));
        std::vector<BlockShape> blocks;
        for (const auto& span : group.spans) blocks.push_back({span.points.size(), span.slews_ns.size(), span.loads_pf.size()});
        const Grid sub_grid = grid_from(runs.model.at("groups").at(g).at("sub_grid"));
        const long nodes = static_cast<long>(sub_grid.slews_ns.size() * sub_grid.loads_pf.size());
        const LaterCounts later = later_counts(nodes, static_cast<long>(group.edges.size() + group.interior.size()));
        const long states = static_cast<long>(group.states.size());
        counts.gate.add(step_count(blocks), states);
        counts.playback.add(later.playback, states);
        counts.sigma.add(later.sigma, states);
        counts.monte_carlo.add(later.monte_carlo, states);
        counts.design_states += states;
    }
    return counts;
}

struct CommittedCell {
    std::string label;
    long groups = 0, states = 0;
    double largest_load_pf = 0;
    std::string priced_as;
};

// largest load of the kit's index over every output of the cell
double largest_kit_load(const Workspace& ws, const std::string& cell, const Recognition& recognition) {
    double largest = 0;
    for (const auto& group : recognition.groups) {
        const CellIndex index = read_cell_index(ws.kit.liberty_tt, cell, group.output);
        if (index.loads_pf.empty()) throw std::runtime_error(cell + ": the kit's index of " + group.output + " has no loads");
        largest = std::max(largest, index.loads_pf.back());
    }
    return largest;
}

std::string joined(const std::vector<std::string>& names, const char* separator = " ") {
    std::string text;
    for (const auto& name : names) text += (text.empty() ? "" : separator) + name;
    return text;
}

}  // namespace

bool stage_cost(const Workspace& ws, const std::vector<std::string>& arguments, const std::string& command) {
    // [--design NAME] CELL...
    std::string design = default_design;
    std::vector<std::string> labels;
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        if (arguments[i] == "--design" && i + 1 < arguments.size()) {
            design = make_design(arguments[++i]).name;
        } else if (arguments[i].rfind("--", 0) == 0) {
            throw std::runtime_error("cost: unknown option " + arguments[i]);
        } else {
            labels.push_back(short_name(full_cell_name(arguments[i])));
        }
    }
    check_ci_sample(labels);
    std::vector<CellRuns> sample;
    for (const auto& label : labels) sample.push_back(read_cell(ws, full_cell_name(label), design));

    // rates from every recorded arc deck
    std::vector<TimedDeck> timed;
    double measured_arc_cpu = 0;
    for (const auto& runs : sample)
        for (const auto& deck : runs.decks) {
            const CpuTimes times = read_cpu_file(ws.build + "/runs/" + deck.hash + "/cpu.txt");
            timed.push_back({deck.hash, runs.label, deck.sweep > 0 ? "sweep" : "surface", deck.transients, times.cpu_s()});
            measured_arc_cpu += times.cpu_s();
        }
    const RateFit fit = fit_rates(timed);
    const double load = fit.load_s;

    // the fixed window's cost a transient, from each cell's kit-index decks
    std::map<std::string, double> fixed_rate;
    for (const auto& runs : sample) {
        std::vector<TimedDeck> fixed;
        for (const auto& timed_deck : timed)
            if (timed_deck.cell == runs.label &&
                std::find(runs.fixed.begin(), runs.fixed.end(), timed_deck.hash) != runs.fixed.end())
                fixed.push_back(timed_deck);
        try {
            fixed_rate[runs.label] = fixed_window_rate(fixed);
        } catch (const std::exception& error) {
            throw std::runtime_error(runs.cell + ": " + error.what());
        }
    }

    // stage 1
    std::vector<CostStage> stages;
    stages.push_back({"deps, build, unit tests", {measured_part("deps, build, unit tests", ci_run, build_cpu_s,
                                                                build_elapsed_s)}});

    // stage 2
    CostStage models{"nominal sweep, design, shift check, fit for the sample", {}};
    double sample_stage_cpu = 0;
    for (const auto& runs : sample) {
        // A deck of the surface stage can hold design and shift-check blocks
        // together, so the two are one part.
        for (const bool sweep : {true, false}) {
            std::vector<double> cpu;
            long transients = 0;
            for (const auto& deck : runs.decks)
                if ((deck.sweep > 0) == sweep) {
                    transients += deck.transients;
                    for (const auto& timed_deck : timed)
                        if (timed_deck.hash == deck.hash) cpu.push_back(timed_deck.cpu_s);
                }
            CostPart part = recorded_part(sweep ? "nominal sweep" : "design and shift check", runs.label, "recorded", cpu);
            part.transients = transients;
            models.parts.push_back(part);
        }
        models.parts.push_back(recorded_part("truth table, pin capacitance", runs.label, "recorded", runs.bench_cpu_s));
    }
    std::vector<double> device_cpu;
    for (const auto& hash : ws.read_runs(ws.build + "/work/vth.runs"))
        device_cpu.push_back(read_cpu_file(ws.build + "/runs/" + hash + "/cpu.txt").cpu_s());
    models.parts.push_back(recorded_part("device bench", "", "recorded", device_cpu));
    sample_stage_cpu = models.cpu_s();
    stages.push_back(models);

    // stage 3
    CostStage checks{"window check, unseen points, Liberty, second computations, playback, Monte Carlo, chains", {}};
    checks.steps_in_turn = true;
    std::map<std::string, long> design_state_count;
    const WindowCount window = window_count();
    for (const auto& runs : sample) {
        const double rate = fit.rate(runs.label).per_transient_s;
        const long groups = static_cast<long>(runs.recognition.groups.size());
        if (runs.window_decks.empty()) {
            // The fixed block settles three times as long, and its tail is
            // stepped at the maximum step, so it is priced at three times the
            // fixed window's cost a transient.
            const double fixed_cpu = static_cast<double>(window.fixed_transients) * window_reference_settle * fixed_rate[runs.label];
            const double windowed_cpu = static_cast<double>(window.windowed_transients) * rate;
            const double blended = (fixed_cpu + windowed_cpu) / static_cast<double>(window.step.transients);
            checks.parts.push_back(simulated_part("window check", runs.label, "deck rule", groups * window.step.transients,
                                                  groups * window.step.decks, window.step.longest, blended, load));
        } else {
            if (static_cast<long>(runs.window_decks.size()) != groups * window.step.decks)
                throw std::runtime_error(runs.cell + ": the window check recorded " +
                                         std::to_string(runs.window_decks.size()) + " decks, the deck rule gives " +
                                         std::to_string(groups * window.step.decks));
            std::vector<double> cpu;
            for (const auto& hash : runs.window_decks)
                cpu.push_back(read_cpu_file(ws.build + "/runs/" + hash + "/cpu.txt").cpu_s());
            CostPart part = recorded_part("window check", runs.label, "recorded", cpu);
            part.transients = groups * window.step.transients;
            checks.parts.push_back(part);
        }

        // a gate that has run must have written the decks that the rule counts
        const CheckCounts counts = check_counts(runs);
        design_state_count[runs.label] = counts.design_states;
        const std::string unseen = ws.work(runs.cell) + "/unseen.json";
        if (std::filesystem::exists(unseen)) {
            const long recorded = ws.read_json(unseen).at("decks").get<long>();
            if (recorded != counts.gate.decks)
                throw std::runtime_error(runs.cell + ": the gate recorded " + std::to_string(recorded) +
                                         " decks, the deck rule gives " + std::to_string(counts.gate.decks));
        }
        checks.parts.push_back(simulated_part("unseen points", runs.label, "deck rule", counts.gate.transients,
                                              counts.gate.decks, counts.gate.longest, rate, load));
        checks.parts.push_back(simulated_part("slow3s playback", runs.label, "estimate", counts.playback.transients,
                                              counts.playback.decks, counts.playback.longest, rate, load));
        checks.parts.push_back(simulated_part("slow3s sigma", runs.label, "estimate", counts.sigma.transients,
                                              counts.sigma.decks, counts.sigma.longest, rate, load));
        checks.parts.push_back(simulated_part("Monte Carlo", runs.label, "estimate", counts.monte_carlo.transients,
                                              counts.monte_carlo.decks, counts.monte_carlo.longest, rate, load));
    }

    // committed points of the cells outside the sample, one recorded state a group
    std::vector<CommittedCell> committed;
    const StepCount committed_step = committed_count();
    std::vector<double> sample_loads;
    for (const auto& runs : sample) sample_loads.push_back(largest_kit_load(ws, runs.cell, runs.recognition));
    long committed_decks = 0, every_state_decks = 0;
    for (const auto& label : committed_cells()) {
        Recognition recognition;
        try {
            recognition = load_recognition(ws, full_cell_name(label));
        } catch (const std::exception& error) {
            throw std::runtime_error("committed cell " + label + " has no recognition (make " + ws.work(full_cell_name(label)) +
                                     "/recognition.json CELLS=" + label + "): " + error.what());
        }
        CommittedCell cell{label, static_cast<long>(recognition.groups.size()), 0, 0, ""};
        for (const auto& group : recognition.groups) cell.states += static_cast<long>(group.states.size());
        cell.largest_load_pf = largest_kit_load(ws, full_cell_name(label), recognition);
        cell.priced_as = sample[nearest_load_range(cell.largest_load_pf, sample_loads)].label;
        committed.push_back(cell);
        committed_decks += cell.groups * committed_step.decks;
        every_state_decks += cell.states * committed_step.decks;
        checks.parts.push_back(simulated_part("committed points", label, "estimate, as " + cell.priced_as,
                                              cell.groups * committed_step.transients, cell.groups * committed_step.decks,
                                              committed_step.longest, window_reference_settle * fixed_rate[cell.priced_as],
                                              load));
    }

    // chains
    const StepCount chain = chain_count();
    for (const auto& circuit : chain_circuits()) {
        check_chain_members(circuit, labels);
        double rate = 0;
        for (const auto& member : circuit.cells) rate += fit.rate(member).per_transient_s;
        checks.parts.push_back(
            simulated_part("chains", circuit.name, "estimate", chain.transients, chain.decks, chain.longest, rate, load));
    }
    checks.parts.push_back(measured_part("second computations", second_run, second_cpu_s, second_elapsed_s));
    stages.push_back(checks);

    // stage 4: signoff grows with the libraries it judges
    const int libraries = static_cast<int>(2 * sample.size() + committed.size());
    const double scale = static_cast<double>(libraries) / signoff_libraries;
    double device_bench_cpu = 0;
    for (double cpu : device_cpu) device_bench_cpu += cpu;
    stages.push_back({"both signoff runs with their faults",
                      {measured_part("signoff, " + std::to_string(libraries) + " libraries", "estimate",
                                     signoff_cpu_s * scale, signoff_elapsed_s * scale),
                       measured_part("fault build, factor mapping", check_build_run, check_build_cpu_s,
                                     check_build_elapsed_s),
                       measured_part("fault rerun, device bench", "recorded", device_bench_cpu, device_bench_cpu),
                       measured_part("fault build and rerun, second", second_run, second_cpu_s, second_elapsed_s)}});
    stages.push_back({"pending list", {measured_part("pending list", ci_run, pending_cpu_s, pending_elapsed_s)}});

    const CostPlan plan = plan_budgets(stages, ci_cores, ci_minutes, least_margin_min, budget_headroom);

    // report
    std::ostringstream text;
    text << "approxeffort CI cost of the fixed CI sample " << joined(labels) << " on " << ci_cores << " cores\n"
         << "Generated file, do not edit: written by " << command << ".\n"
         << ws.deck_context().ngspice << ", kit models and netlist sha256 " << ws.deck_context().kit_digest << "\n\n";

    text << "The CI sample is fixed and builds its models afresh in CI. The sample's counts come from recognition\n"
         << "and the design's stage files (design " << design << ").\n";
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
    text << "\nEvery other cell is built outside CI, and CI judges it from its committed files. The cells that the\n"
         << "plan builds are listed with their recognition counts.\n";
    std::snprintf(line, sizeof line, "  %-10s %7s %12s %16s %12s %14s %10s\n", "cell", "groups", "side states",
                  "committed decks", "every state", "largest load", "priced as");
    text << line;
    for (const auto& cell : committed) {
        std::snprintf(line, sizeof line, "  %-10s %7ld %12ld %16ld %12ld %11.4f pF %10s\n", cell.label.c_str(),
                      cell.groups, cell.states, cell.groups * committed_step.decks, cell.states * committed_step.decks,
                      cell.largest_load_pf, cell.priced_as.c_str());
        text << line;
    }
    text << "\n";

    text << "Rates from the cpu.txt of " << fit.decks << " nominal sweep, design and shift-check decks, "
         << format_number_as("%.0f", measured_arc_cpu) << " s of CPU\n"
         << "(run sha256 " << fit.run << "), fitted as\n"
         << "CPU = load + transients x rate of the cell: model load " << format_number_as("%.2f", load)
         << " s a deck, RMS residual " << format_number_as("%.2f", fit.rms_residual_s) << " s. The fixed-window\n"
         << "cost is the CPU a transient of each cell's kit-index decks, which run the fixed window, with the load\n"
         << "left in, because these short decks cannot part it from the transients.\n";
    std::snprintf(line, sizeof line, "  %-10s %7s %11s %9s %11s %13s\n", "cell", "decks", "transients", "CPU s",
                  "rate s", "fixed rate s");
    text << line;
    for (const auto& label : labels) {
        const CellRate& rate = fit.rate(label);
        std::snprintf(line, sizeof line, "  %-10s %7d %11ld %9.0f %11.4f %13.4f\n", label.c_str(), rate.decks,
                      rate.transients, rate.cpu_s, rate.per_transient_s, fixed_rate[label]);
        text << line;
    }
    text << "  Residual by deck kind, mean and worst:";
    for (const auto& [kind, residual] : fit.kinds)
        text << " " << kind << " " << format_number_as("%+.2f", residual.mean_s) << " and "
             << format_number_as("%+.2f", residual.worst_s) << " s (" << residual.decks << ")";
    text << "\n\n";

    text << "Every step that runs ngspice writes one deck per timing group and side state, split only at "
         << deck_pass_limit << " passes,\n"
         << "and every pass runs " << transients_per_pass << " transients, one per output edge.\n"
         << "The recorded parts are the decks of each cell's stage files, each at the CPU time in its cpu.txt.\n"
         << "The unseen points follow the gate's own plan on the fitted model, one step per design state, and a\n"
         << "gate that has run must have written as many decks.\n"
         << "The window check is one deck per group on its slowest state, with a fixed and a windowed block of\n"
         << window_check_points().size() << " points x " << window_check_places_per_axis << " slews x "
         << window_check_places_per_axis << " loads each. A recorded window check is taken at its cpu.txt.\n"
         << "Otherwise the fixed block is priced at " << format_number_as("%.0f", window_reference_settle)
         << " times the cell's fixed-window cost, because it settles that much longer.\n"
         << "The checks that phases 3 to 7 add are estimates, one step per design state and check.\n"
         << "Each table has its own slow point, so the slow3s playback runs " << tables_per_group
         << " passes at every sub-grid node and gate position.\n"
         << "The sigma check runs " << sigma_points << " points at " << sigma_entries << " entries, and the Monte Carlo "
         << monte_carlo_samples << " samples at " << monte_carlo_entries << " entries.\n"
         << "The committed points of a cell outside the sample run one deck per group in its recorded slowest state,\n"
         << "one pass per table at each of " << committed_entries << " entries.\n"
         << "They use the long fixed window, and no cell outside the sample has a measured rate, so each is priced\n"
         << "at " << format_number_as("%.0f", window_reference_settle)
         << " times the fixed-window cost of the sample cell whose largest kit load is nearest its own.\n"
         << "If every side state ran, the committed points would take " << every_state_decks << " decks instead of "
         << committed_decks << ".\n"
         << "Each chain circuit is one deck of " << monte_carlo_samples << " draws with independent factors, "
         << monte_carlo_samples << " with shared ones and one timed path,\n"
         << "at the sum of its cells' rates. The circuits are series (" << joined(chain_circuits().at(0).cells, ", ")
         << ") and reconvergent (" << joined(chain_circuits().at(1).cells, ", ") << ").\n"
         << "A stage's simulated parts share the " << ci_cores << " cores, and no stage ends before its longest deck.\n"
         << "The steps of the third stage run one after another, and each waits for its own longest deck.\n"
         << "The build, signoff and pending figures come from the CI run of " << ci_commit
         << ". The second computations come from make check-second at 55f1b97,\n"
         << "because the CI run gives them no time of their own.\n"
         << "Signoff is scaled by the libraries that it judges, " << libraries << " against " << signoff_libraries
         << " in the CI run.\n"
         << "Each planted fault builds its check program in its copy, taken as one build of the second computations'\n"
         << "program, and runs its check again. The mapping fault runs the device bench, and the h fault the second\n"
         << "computations, whose time holds the build of their program. If the h fault's copy has to build the\n"
         << "product's fit to remake its model files, that build takes about 313 s of CPU instead (design review of\n"
         << "the architecture, round 3, T3).\n"
         << "The fit, Liberty and merge steps run no ngspice and are not costed.\n\n";

    for (const auto& row : cost_lines(plan, load)) text << row << "\n";
    const std::size_t slowest = slowest_stage(plan);
    text << "The longest stage is " << plan.stages[slowest].name << ".\n"
         << "The 2-core CI run of " << ci_commit << " measured the second stage at " << format_number_as("%.0f", models_elapsed_s) << " s ("
         << format_number_as("%.0f", models_cpu_s) << " s of CPU) and the third at "
         << format_number_as("%.0f", checks_elapsed_s) << " s (" << format_number_as("%.0f", checks_cpu_s)
         << " s of CPU),\nthe third without the checks still to come. The recorded second stage here is "
         << format_number_as("%.0f", sample_stage_cpu) << " s of CPU.\n";

    write_text(ws.root + "/reports/ci_cost.txt", text.str());
    std::cout << text.str();
    return plan.fits;
}

}  // namespace approxeffort
