// ============================================================================
// stage_committed.cpp : committed slow3s files at their recorded points
// ============================================================================
#include "app/flow.hpp"
#include "app/stages.hpp"

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "app/transient_report.hpp"
#include "check/unseen.hpp"
#include "check/window_check.hpp"
#include "liberty/entries.hpp"
#include "liberty/parser.hpp"
#include "spice/cache.hpp"

namespace approxeffort {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// the fixed entries of every table: the first, the middle and the last
std::vector<std::pair<std::size_t, std::size_t>> committed_entries(const Grid& index) {
    const std::size_t n = index.slews_ns.size(), m = index.loads_pf.size();
    return {{0, 0}, {n / 2, m / 2}, {n - 1, m - 1}};
}

struct Entry {
    int table;
    std::size_t slew, load;
    int state;
    Coded x;
};

struct CommittedGroup {
    TimingGroup group;
    Grid index;
    std::vector<Entry> entries;
};

struct CommittedCell {
    std::string cell, library;
    std::vector<CommittedGroup> groups;
    std::vector<json> decks;
};

CommittedCell read_points(const std::string& points_path, const std::string& digest) {
    const json points = json::parse(read_text(points_path), nullptr, true);
    CommittedCell committed;
    try {
        committed.cell = points.at("cell").get<std::string>();
        if (fs::path(points_path).filename().string() != committed.cell + ".points.json")
            throw std::runtime_error("the file names another cell than " + committed.cell);
        const std::string recorded = points.at("factor_table_sha256").get<std::string>();
        if (recorded != digest)
            throw std::runtime_error("factor table digest " + recorded + " differs from the current " + digest);
        for (const json& record : points.at("groups")) {
            CommittedGroup group;
            group.group.related_pin = record.at("related_pin").get<std::string>();
            group.group.output = record.at("output").get<std::string>();
            group.group.sense = sense_from_name(record.at("timing_sense").get<std::string>());
            for (const json& state : record.at("states")) {
                SideState side;
                side.inputs = state.at("side").get<std::map<std::string, bool>>();
                group.group.states.push_back(side);
            }
            group.index = grid_from(record.at("index"));
            for (int q = 0; q < 4; ++q) {
                const json& table = record.at("tables").at(table_names[q]);
                for (const auto& [i, j] : committed_entries(group.index)) {
                    const int state = table.at("states").at(i).at(j).get<int>();
                    if (state < 0 || static_cast<std::size_t>(state) >= group.group.states.size())
                        throw std::runtime_error("state " + std::to_string(state) + " is no state of its group");
                    group.entries.push_back({q, i, j, state, table.at("points").at(i).at(j).get<Coded>()});
                }
            }
            committed.groups.push_back(group);
        }
    } catch (const json::exception& error) {
        throw std::runtime_error(points_path + ": " + error.what());
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(points_path + ": " + error.what());
    }
    if (committed.groups.empty()) throw std::runtime_error(points_path + ": no timing group");
    return committed;
}

}  // namespace

bool stage_committed_points(const Workspace& ws) {
    std::vector<std::string> files;
    const std::string folder = ws.root + "/liberty/slow3s";
    if (fs::is_directory(folder))
        for (const auto& item : fs::directory_iterator(folder))
            if (item.path().filename().string().size() > 12 &&
                item.path().filename().string().rfind(".points.json") == item.path().filename().string().size() - 12)
                files.push_back(item.path().string());
    std::sort(files.begin(), files.end());
    if (files.empty()) throw std::runtime_error(folder + " holds no points file");

    const FactorTable factors = load_factors(ws);
    const std::string digest = factor_table_digest(ws);
    std::vector<CommittedCell> cells;
    std::vector<std::string> missing, hashes;
    for (const auto& file : files) {
        CommittedCell committed = read_points(file, digest);
        committed.library = folder + "/" + committed.cell + ".lib";
        const Subcircuit sub = read_subcircuit(ws.kit.netlist, committed.cell);

        // one block an entry, long fixed window, in the recorded state
        for (std::size_t g = 0; g < committed.groups.size(); ++g) {
            const CommittedGroup& group = committed.groups[g];
            for (int s = 0; s < static_cast<int>(group.group.states.size()); ++s) {
                std::vector<StepBlock> blocks;
                for (const Entry& entry : group.entries) {
                    if (entry.state != s) continue;
                    ArcBench bench = make_bench(committed.cell, group.group, group.group.states.at(s));
                    bench.points = {{entry.x}};
                    bench.slews_ns = {group.index.slews_ns[entry.slew]};
                    bench.loads_pf = {group.index.loads_pf[entry.load]};
                    bench.fixed_settle_scale = window_reference_settle;
                    blocks.push_back({"committed_points", bench});
                }
                if (blocks.empty()) continue;
                for (auto& record : emit_step_decks(ws, sub, factors, g, s, blocks)) {
                    const std::string hash = record.at("hash").get<std::string>();
                    hashes.push_back(hash);
                    if (!ws.has_results(hash)) missing.push_back(hash);
                    committed.decks.push_back(record);
                }
            }
        }
        cells.push_back(committed);
    }
    std::sort(missing.begin(), missing.end());
    missing.erase(std::unique(missing.begin(), missing.end()), missing.end());
    ws.write_runs(ws.build + "/work/committed-points.runs", missing);
    if (!missing.empty()) {
        std::cout << missing.size() << " committed-point decks to run\n";
        return false;
    }

    // committed entries against direct runs
    std::vector<GateSample> samples;
    std::vector<StepRecords> steps;
    for (const CommittedCell& committed : cells) {
        const Subcircuit sub = read_subcircuit(ws.kit.netlist, committed.cell);
        const LibertyGroup library = parse_liberty_file(committed.library);
        const json decks(committed.decks);
        const std::string short_name = committed.cell.substr(committed.cell.rfind("__") + 2);
        steps.push_back({"committed points, " + short_name, committed.decks});
        for (std::size_t g = 0; g < committed.groups.size(); ++g) {
            const CommittedGroup& group = committed.groups[g];
            std::vector<int> states(group.group.states.size());
            for (std::size_t s = 0; s < states.size(); ++s) states[s] = static_cast<int>(s);
            const auto runs = state_runs(ws, sub, committed.cell, group.group, g, states, factors, decks);
            for (const Entry& entry : group.entries) {
                const double slew = group.index.slews_ns[entry.slew], load = group.index.loads_pf[entry.load];
                const Table2 table = liberty_table(library, committed.cell, group.group.output, group.group.related_pin,
                                                   sense_name(group.group.sense), table_names[entry.table]);
                samples.push_back(table_sample(
                    short_name + " " + group_label(group.group), entry.table, entry.x, {slew, load, "grid"},
                    table_entry(table, slew, load),
                    runs.at(static_cast<std::size_t>(entry.state)).at(entry.x, slew, load).of(entry.table)));
            }
        }
    }
    const GateVerdict verdict = judge_unseen(samples);

    std::sort(hashes.begin(), hashes.end());
    std::string joined;
    for (const auto& hash : hashes) joined += hash + "\n";
    const std::string run = sha256_hex(joined);
    ws.write_json(ws.build + "/work/committed-points.json",
                  {{"pass", verdict.pass}, {"worst_share", verdict.worst_share}, {"samples", samples.size()},
                   {"cells", files.size()}, {"decks", hashes.size()}, {"run", run}, {"factor_table_sha256", digest}});

    std::ostringstream report;
    report << "approxeffort committed slow3s points\n"
           << "Generated by approxeffort committed-points; every committed liberty/slow3s file against direct ngspice at\n"
           << "its recorded points through the current factor mapping, in the recorded slowest state, with the long\n"
           << "fixed window (" << window_reference_settle << " times the fixed rule's settling), at the first, middle and last entry of\n"
           << "every table. Factor table digest " << digest << " equal to every file's.\n"
           << files.size() << " cells, " << samples.size() << " comparisons, " << hashes.size() << " decks (digest "
           << run << "), " << ws.deck_context().ngspice << ". Bound 5% or 2 ps, whichever is larger.\n\n";
    report << gate_report_tail(ws, steps, verdict, "Committed points");
    write_text(ws.build + "/reports/committed_points.txt", report.str());
    std::cout << report.str();
    return true;
}

}  // namespace approxeffort
