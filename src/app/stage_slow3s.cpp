// ============================================================================
// stage_slow3s.cpp : slow 3-sigma Liberty, its points and its use
// ============================================================================
#include "app/flow.hpp"
#include "app/stages.hpp"

#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>

#include "check/slow_not_faster.hpp"
#include "fit/slow_point.hpp"
#include "fit/surrogate.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"
#include "spice/cache.hpp"

namespace approxeffort {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// Points are written to four decimals: at the largest gradient of the sample
// (bufinv_8 cell_rise, 3 sigma 110 ps) that moves an entry by 0.011 ps.
double rounded(double value) { return std::round(value * 1e4) / 1e4; }

// The points file keeps one slew row of a table on a line, so that it stays
// short enough to commit and to read.
std::string points_text(const json& file) {
    std::string text = "{\n";
    for (const auto& [key, value] : file.items())
        if (key != "groups") text += " \"" + key + "\": " + value.dump() + ",\n";
    text += " \"groups\": [\n";
    for (std::size_t g = 0; g < file.at("groups").size(); ++g) {
        const json& group = file.at("groups")[g];
        text += "  {\n";
        for (const auto& [key, value] : group.items())
            if (key != "tables") text += "   \"" + key + "\": " + value.dump() + ",\n";
        text += "   \"tables\": {\n";
        std::size_t count = 0;
        for (const auto& [name, table] : group.at("tables").items()) {
            text += "    \"" + name + "\": {\n     \"points\": [\n";
            const json& points = table.at("points");
            for (std::size_t i = 0; i < points.size(); ++i)
                text += "      " + points[i].dump() + (i + 1 < points.size() ? ",\n" : "\n");
            text += "     ],\n     \"states\": " + table.at("states").dump() + "\n    }" +
                    (++count < group.at("tables").size() ? ",\n" : "\n");
        }
        text += "   }\n  }" + std::string(g + 1 < file.at("groups").size() ? ",\n" : "\n");
    }
    return text + " ]\n}\n";
}

std::string group_key(const json& group) {
    return group.at("related_pin").get<std::string>() + "-" + group.at("output").get<std::string>() + ":" +
           group.at("timing_sense").get<std::string>();
}

}  // namespace

std::string slow3s_candidate(const Workspace& ws, const std::string& cell, const std::string& suffix) {
    return ws.work(cell) + "/slow3s" + suffix;
}

std::string factor_table_digest(const Workspace& ws) {
    return sha256_hex(read_text(ws.root + "/reports/factor_table.json"));
}

void stage_liberty_slow3s(const Workspace& ws, const std::string& cell, const std::string& command) {
    const std::string candidate = slow3s_candidate(ws, cell, ".lib");
    const std::string points_path = slow3s_candidate(ws, cell, ".points.json");
    const std::string left_out = slow3s_candidate(ws, cell, ".left_out");
    fs::remove(candidate);
    fs::remove(points_path);
    fs::remove(left_out);
    fs::remove(slow3s_candidate(ws, cell, ".faster.json"));

    // A cell out of tt has no model that passed, so it is out of slow3s too.
    const std::string tt_lib = ws.build + "/cells/tt/" + cell + ".lib";
    if (fs::exists(ws.build + "/cells/tt/" + cell + ".left_out")) {
        write_text(left_out, cell + " is left out of the slow3s library because it is left out of tt\n");
        std::cout << cell << ": left out of slow3s with tt\n";
        return;
    }

    const std::string model_path = ws.build + "/model/" + cell + ".json";
    const std::string model_text = read_text(model_path);
    const json model = ws.read_json(model_path);
    const Recognition recognition = load_recognition(ws, cell);
    if (model.at("groups").size() != recognition.groups.size())
        throw std::runtime_error(cell + ": model and recognition differ in their timing groups");

    // slow point of every entry of every table
    json groups = json::array();
    std::map<std::string, Table> tables;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const json& group = model.at("groups").at(g);
        const TimingGroup& recognised = recognition.groups[g];
        json states = json::array();
        for (std::size_t s = 0; s < recognised.states.size(); ++s)
            states.push_back({{"index", s}, {"label", state_label(recognised.states[s])},
                              {"side", recognised.states[s].inputs}});
        json record = {{"related_pin", recognised.related_pin},
                       {"output", recognised.output},
                       {"timing_sense", sense_name(recognised.sense)},
                       {"states", states},
                       {"index", group.at("index")},
                       {"tables", json::object()}};
        for (const char* name : table_names) {
            const TableSurrogate surrogate = surrogate_from_json(group.at("surrogate").at(name));
            const Grid& index = surrogate.nominal.grid;
            if (index != grid_from(group.at("index")))
                throw std::runtime_error(cell + " " + group_key(group) + " " + name + ": surrogate and written index differ");
            const auto slowest = group.at("slowest_state").at(edge_of(name)).get<std::vector<std::vector<int>>>();
            Table table{index.slews_ns, index.loads_pf, {}};
            json points = json::array();
            for (std::size_t i = 0; i < index.slews_ns.size(); ++i) {
                std::vector<double> row;
                json point_row = json::array();
                for (std::size_t j = 0; j < index.loads_pf.size(); ++j) {
                    SlowPoint point;
                    try {
                        point = slow_point(surrogate, index.slews_ns[i], index.loads_pf[j]);
                    } catch (const std::runtime_error& error) {
                        throw std::runtime_error(cell + " " + group_key(group) + " entry (" + std::to_string(i) +
                                                 ", " + std::to_string(j) + "): " + error.what());
                    }
                    row.push_back(point.value_ns);
                    point_row.push_back({rounded(point.x[0]), rounded(point.x[1]), rounded(point.x[2]),
                                         rounded(point.x[3])});
                }
                table.values_ns.push_back(row);
                points.push_back(point_row);
            }
            record["tables"][name] = {{"points", points}, {"states", slowest}};
            tables[group_key(group) + " " + name] = table;
        }
        groups.push_back(record);
    }

    // Liberty
    const CellModel cell_model = liberty_cell(ws, cell, model, recognition, [&](const json& group, const char* name) {
        return tables.at(group_key(group) + " " + name);
    });
    LibraryInfo info;
    info.library_name = "approxeffort_slow3s";
    info.comments = {
        "Generated file, do not edit: written by approxeffort liberty --corner slow3s under make, copied here by make reports.",
        "Command: " + command,
        "Corner slow3s: each entry of each table at its own slow 3-sigma point, the unit vector along the gradient",
        "at x = 0 of that entry's value (sigma 1/3 coded); the points are in " + cell + ".points.json.",
        "Values from the process surrogate (build/model): design " + model.at("design").at("name").get<std::string>() +
            ", nominal sweep run digest " + model.at("sweep_run").get<std::string>() + ", design run digest " +
            model.at("design_run").get<std::string>() + ".",
        "Simulator " + ws.deck_context().ngspice + ", kit models and netlist sha256 " + ws.deck_context().kit_digest +
            ".",
        "Header attributes and index points as in the tt library of the same cell.",
        "Model file sha256 " + sha256_hex(model_text) + ", as recorded in the points file.",
    };
    const std::string text = write_library(read_header(ws.kit.liberty_tt), info, {cell_model});

    // Slow not faster, against the written tt file. A faster entry stops the
    // step unless its group is listed as a slow3s miss, which then leaves the
    // cell out of slow3s.
    const SlowComparison comparison = slow_not_faster(parse_liberty_file(tt_lib), parse_liberty(text, candidate));
    const std::vector<FasterEntry>& faster = comparison.faster;
    const auto listed = pending_keys(ws.root + "/signoff/pending", "miss:" + cell + ":slow3s:");
    std::map<std::string, std::vector<FasterEntry>> faster_groups;
    for (const FasterEntry& entry : faster)
        faster_groups[entry.related_pin + "-" + entry.output + ":" + entry.timing_sense].push_back(entry);
    json faster_json = json::object();
    std::string message;
    for (const auto& [key, entries] : faster_groups) {
        const FasterEntry* worst = &entries.front();
        for (const FasterEntry& entry : entries)
            if (entry.tt - entry.slow > worst->tt - worst->slow) worst = &entry;
        faster_json[key] = std::to_string(entries.size()) + " entries faster than tt, worst " + format_faster(*worst);
        if (!listed.count("miss:" + cell + ":slow3s:" + key)) {
            message += "  " + key + ": " + std::to_string(entries.size()) + " entries faster than tt\n";
            for (std::size_t k = 0; k < entries.size() && k < 10; ++k) message += "    " + format_faster(entries[k]) + "\n";
        }
    }
    if (!message.empty()) throw std::runtime_error(cell + ": slow3s entries faster than tt:\n" + message);

    // least margin of every group and table
    std::string report = "approxeffort slow not faster, " + cell +
                         "\nGenerated by approxeffort liberty --corner slow3s; every slow3s entry against its tt entry "
                         "in the written\nLiberty files (ns). Least margin of each timing group and table:\n";
    for (const FasterEntry& entry : comparison.least) report += "  " + format_faster(entry) + "\n";
    report += faster.empty() ? std::string("Slow not faster: PASS, no entry faster\n")
                             : "Slow not faster: MISS, " + std::to_string(faster.size()) +
                                   " entries faster, in groups listed as slow3s misses\n";
    write_text(ws.build + "/reports/" + cell + ".slow_not_faster.txt", report);
    ws.write_json(slow3s_candidate(ws, cell, ".faster.json"), faster_json);
    write_text(candidate, text);

    json points_file = {{"generated_by", "approxeffort liberty --corner slow3s; do not edit"},
                        {"command", command},
                        {"cell", cell},
                        {"factor_table_sha256", factor_table_digest(ws)},
                        {"model_sha256", sha256_hex(model_text)},
                        {"runs", {{"nominal_sweep", model.at("sweep_run")},
                                  {"design", model.at("design_run")},
                                  {"ngspice", ws.deck_context().ngspice},
                                  {"kit_digest", ws.deck_context().kit_digest}}},
                        {"coded_sigma", 1.0 / 3.0},
                        {"groups", groups}};
    const std::string text_of_points = points_text(points_file);
    if (json::parse(text_of_points) != points_file) throw std::runtime_error(cell + ": points file does not read back");
    write_text(points_path, text_of_points);
    std::cout << cell << ": " << candidate << "\n";
}

}  // namespace approxeffort
