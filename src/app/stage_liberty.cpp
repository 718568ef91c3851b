// ============================================================================
// stage_liberty.cpp : Liberty of one cell and the merge
// ============================================================================
#include "app/flow.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cell/recognise.hpp"
#include "check/group_use.hpp"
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

CellModel liberty_cell(const Workspace& ws, const std::string& cell, const json& model,
                       const Recognition& recognition, const std::function<Table(const json&, const char*)>& table_of) {
    CellModel cell_model;
    cell_model.name = cell;
    cell_model.area_um2 = read_lef_area_um2(ws.kit.lef, cell);
    for (const auto& pin : recognition.ports.inputs) {
        const json& c = model.at("pins").at(pin);
        cell_model.inputs.push_back({pin, Capacitance::picofarads(c.at("rise_pf").get<double>()),
                                     Capacitance::picofarads(c.at("fall_pf").get<double>())});
    }
    for (const auto& output : recognition.ports.outputs) {
        OutputPin pin;
        pin.name = output;
        pin.function = recognition.functions.at(output);
        for (const auto& group : model.at("groups")) {
            if (group.at("output").get<std::string>() != output) continue;
            TimingArc arc;
            arc.related_pin = group.at("related_pin").get<std::string>();
            arc.timing_sense = group.at("timing_sense").get<std::string>();
            arc.cell_rise = table_of(group, "cell_rise");
            arc.cell_fall = table_of(group, "cell_fall");
            arc.rise_transition = table_of(group, "rise_transition");
            arc.fall_transition = table_of(group, "fall_transition");
            pin.arcs.push_back(arc);
        }
        cell_model.outputs.push_back(pin);
    }
    return cell_model;
}

void stage_liberty(const Workspace& ws, const std::string& cell, const std::string& corner,
                   const std::string& command) {
    const json model = ws.read_json(ws.build + "/model/" + cell + ".json");
    const LibraryHeader header = read_header(ws.kit.liberty_tt);
    const Recognition recognition = load_recognition(ws, cell);

    // A group that misses any share or gate takes its whole cell out of the
    // library, because a cell kept without one of its arcs ends every path at
    // that pin with no warning. Rows of the slow3s library are its own.
    std::set<std::string> misses;
    for (const auto& key : pending_keys(ws.root + "/signoff/pending", "miss:" + cell + ":"))
        if (key.rfind("miss:" + cell + ":slow3s:", 0) != 0) misses.insert(key);
    const json unseen = ws.read_json(ws.work(cell) + "/unseen.json");
    std::vector<std::string> listed, reasons;
    for (const auto& group : model.at("groups")) {
        const std::string key = "miss:" + cell + ":" + group.at("related_pin").get<std::string>() + "-" +
                                group.at("output").get<std::string>() + ":" +
                                group.at("timing_sense").get<std::string>();
        GroupFigures figures;
        figures.interpolation_share = group.at("interpolation_rounds").back().at("worst_share").get<double>();
        figures.shift_share = group.at("shift_check").at("worst_share").get<double>();
        figures.shift_threshold = group.at("shift_check").at("threshold").get<double>();
        bool gated = false;
        for (const auto& worst : unseen.at("groups"))
            if ("miss:" + cell + ":" + worst.at("key").get<std::string>() == key) {
                figures.unseen_share = std::fmax(figures.unseen_share, worst.at("share").get<double>());
                gated = true;
            }
        if (!gated) throw std::runtime_error(cell + ": the unseen-point gate has no figure for " + key.substr(5));
        if (group_use(key.substr(5), figures, misses.count(key) > 0) == GroupUse::leave_out) {
            listed.push_back(key);
            reasons.push_back(key.substr(5) + ": " + group_misses(figures));
        }
    }
    for (const auto& key : misses)
        if (std::find(listed.begin(), listed.end(), key) == listed.end())
            throw std::runtime_error("signoff/pending row " + key + " names no timing group of " + cell);
    const std::string lib_path = ws.build + "/cells/" + corner + "/" + cell + ".lib";
    const std::string left_out_path = ws.build + "/cells/" + corner + "/" + cell + ".left_out";
    if (!listed.empty()) {
        std::string text = cell + " is left out of the " + corner + " library:\n";
        for (const auto& reason : reasons) text += "  " + reason + "\n";
        fs::remove(lib_path);
        write_text(left_out_path, text);
        std::cout << text;
        return;
    }
    fs::remove(left_out_path);

    const CellModel cell_model = liberty_cell(ws, cell, model, recognition, [](const json& group, const char* name) {
        const Table2 table = table_from(group.at(name));
        return Table{table.grid.slews_ns, table.grid.loads_pf, table.values};
    });
    LibraryInfo info;
    info.library_name = "approxeffort_" + corner + "_x0_0_0_0";
    info.comments = {
        "Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.",
        "Command: " + command,
        "Corner " + corner + ", factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.",
        "Tables: nominal sweep, " + std::to_string(model.at("sweep_decks").get<int>()) + " ngspice decks, run digest " +
            model.at("sweep_run").get<std::string>() + ".",
        "Simulator " + ws.deck_context().ngspice + ", kit models and netlist sha256 " + ws.deck_context().kit_digest +
            ".",
        "Header attributes and starting index points from the kit tt Liberty, with index points added where",
        "the nominal sweep showed interpolation error over its share; every table value from the runs above.",
        "Process surrogate (build/model): design " + model.at("design").at("name").get<std::string>() +
            ", unseen-point gate worst " + format_number_as("%.3f", unseen.at("worst_share").get<double>()) +
            " of the bound (5% or 2 ps), gate run digest " + unseen.at("run").get<std::string>() + ".",
    };
    const std::string text = write_library(header, info, {cell_model});
    write_text(lib_path, text);
    std::cout << cell << ": " << lib_path << "\n";
}

void stage_merge(const std::string& output, const std::string& library_name, const std::vector<std::string>& inputs,
                 const std::string& command) {
    std::vector<std::string> texts;
    for (const auto& input : inputs) texts.push_back(read_text(input));
    std::vector<std::string> comments = {"Generated file: approxeffort merge, do not edit.", "Command: " + command};
    for (const auto& input : inputs) comments.push_back("Cell library " + fs::path(input).filename().string());
    write_text(output, merge_libraries(texts, library_name, comments));
}

}  // namespace approxeffort
