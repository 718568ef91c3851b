// ============================================================================
// stage_committed.cpp : committed slow3s files at their recorded points
// ============================================================================
#include "app/flow.hpp"
#include "app/stages.hpp"

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "app/transient_report.hpp"
#include "check/committed_points.hpp"
#include "check/slow_not_faster.hpp"
#include "check/unseen.hpp"
#include "check/window_check.hpp"
#include "liberty/entries.hpp"
#include "liberty/parser.hpp"
#include "spice/cache.hpp"

namespace approxeffort {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

struct CommittedCell {
    std::string cell;
    LibertyGroup library;
    std::vector<CommittedGroup> groups;
    std::vector<json> decks;
};

}  // namespace

bool stage_committed_points(const Workspace& ws) {
    // every committed Liberty file with its points file, and no points file alone
    const std::string folder = ws.root + "/liberty/slow3s";
    std::set<std::string> libraries, points;
    if (fs::is_directory(folder))
        for (const auto& item : fs::directory_iterator(folder)) {
            const std::string name = item.path().filename().string();
            if (name.size() > 4 && name.compare(name.size() - 4, 4, ".lib") == 0)
                libraries.insert(name.substr(0, name.size() - 4));
            else if (name.size() > 12 && name.compare(name.size() - 12, 12, ".points.json") == 0)
                points.insert(name.substr(0, name.size() - 12));
            else
                throw std::runtime_error(folder + " holds " + name + ", which is neither a Liberty nor a points file");
        }
    if (libraries != points)
        throw std::runtime_error(folder + ": every slow3s Liberty file needs its points file and every points file its "
                                 "Liberty file");
    if (libraries.empty()) throw std::runtime_error(folder + " holds no slow3s file");

    const FactorTable factors = load_factors(ws);
    const std::string digest = factor_table_digest(ws);
    std::vector<CommittedCell> cells;
    DeckSet decks;
    for (const auto& cell : libraries) {
        CommittedCell committed;
        committed.cell = cell;
        const std::string file = folder + "/" + cell + ".points.json";
        const std::string library_path = folder + "/" + cell + ".lib";
        const std::string library_text = read_text(library_path);
        committed.library = parse_liberty(library_text, library_path);
        try {
            committed.groups =
                read_committed_points(read_text(file), committed.cell, digest, liberty_model_digest(library_text));
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(file + ": " + error.what());
        }

        // every committed entry at least its committed tt entry
        const SlowComparison comparison =
            slow_not_faster(parse_liberty_file(ws.root + "/liberty/tt/" + committed.cell + ".lib"), committed.library);
        if (!comparison.faster.empty())
            throw std::runtime_error(library_path + ": " + std::to_string(comparison.faster.size()) +
                                     " entries faster than liberty/tt, the first " + format_faster(comparison.faster.front()));
        const Subcircuit sub = read_subcircuit(ws.kit.netlist, committed.cell);

        // one block an entry, long fixed window, in the recorded state
        for (std::size_t g = 0; g < committed.groups.size(); ++g) {
            const CommittedGroup& group = committed.groups[g];
            for (int s = 0; s < static_cast<int>(group.group.states.size()); ++s) {
                std::vector<StepBlock> blocks;
                for (const CommittedEntry& entry : group.entries) {
                    if (entry.state != s) continue;
                    ArcBench bench = make_bench(committed.cell, group.group, group.group.states.at(s));
                    bench.points = {{entry.x}};
                    bench.slews_ns = {group.index.slews_ns[entry.slew]};
                    bench.loads_pf = {group.index.loads_pf[entry.load]};
                    bench.fixed_settle_scale = window_reference_settle;
                    blocks.push_back({"committed_points", bench});
                }
                if (blocks.empty()) continue;
                const auto records = emit_step_decks(ws, sub, factors, g, s, blocks);
                decks.add(ws, records);
                committed.decks.insert(committed.decks.end(), records.begin(), records.end());
            }
        }
        cells.push_back(committed);
    }
    decks.finish();
    ws.write_runs(ws.build + "/work/committed-points.runs", decks.missing);
    if (!decks.missing.empty()) {
        std::cout << decks.missing.size() << " committed-point decks to run\n";
        return false;
    }

    // committed entries against direct runs
    std::vector<GateSample> samples;
    std::vector<StepRecords> steps;
    for (const CommittedCell& committed : cells) {
        const Subcircuit sub = read_subcircuit(ws.kit.netlist, committed.cell);
        const json cell_decks(committed.decks);
        const std::string short_name = committed.cell.substr(committed.cell.rfind("__") + 2);
        steps.push_back({"committed points, " + short_name, committed.decks});
        for (std::size_t g = 0; g < committed.groups.size(); ++g) {
            const CommittedGroup& group = committed.groups[g];
            std::vector<int> states(group.group.states.size());
            for (std::size_t s = 0; s < states.size(); ++s) states[s] = static_cast<int>(s);
            const auto runs = state_runs(ws, sub, committed.cell, group.group, g, states, factors, cell_decks);
            for (const CommittedEntry& entry : group.entries) {
                const double slew = group.index.slews_ns[entry.slew], load = group.index.loads_pf[entry.load];
                const Table2 table = liberty_table(committed.library, committed.cell, group.group.output, group.group.related_pin,
                                                   sense_name(group.group.sense), table_names[entry.table]);
                samples.push_back(table_sample(
                    short_name + " " + group_label(group.group), entry.table, entry.x, {slew, load, "grid"},
                    table_entry(table, slew, load),
                    runs.at(static_cast<std::size_t>(entry.state)).at(entry.x, slew, load).of(entry.table)));
            }
        }
    }
    const GateVerdict verdict = judge_unseen(samples);

    ws.write_json(ws.build + "/work/committed-points.json",
                  {{"pass", verdict.pass}, {"worst_share", verdict.worst_share}, {"samples", samples.size()},
                   {"cells", cells.size()}, {"decks", decks.hashes.size()}, {"run", decks.run}, {"factor_table_sha256", digest}});

    std::ostringstream report;
    report << "approxeffort committed slow3s points\n"
           << "Generated by approxeffort committed-points; every committed liberty/slow3s file against direct ngspice at\n"
           << "its recorded points through the current factor mapping, in the recorded slowest state, with the long\n"
           << "fixed window (" << window_reference_settle << " times the fixed rule's settling), at the first, middle and last entry of\n"
           << "every table. Factor table digest " << digest << " equal to every file's; every Liberty file paired\n"
           << "with its points file by the model digest both state, and every entry at least its liberty/tt entry.\n"
           << cells.size() << " cells, " << samples.size() << " comparisons, " << decks.hashes.size() << " decks (digest "
           << decks.run << "), " << ws.deck_context().ngspice << ". Bound 5% or 2 ps, whichever is larger.\n\n";
    report << gate_report_tail(ws, steps, verdict, "Committed points");
    write_text(ws.build + "/reports/committed_points.txt", report.str());
    std::cout << report.str();
    return true;
}

}  // namespace approxeffort
