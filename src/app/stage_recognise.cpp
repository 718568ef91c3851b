// ============================================================================
// stage_recognise.cpp : truth-table deck and recognition
// ============================================================================
#include "app/flow.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cell/recognise.hpp"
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

void stage_truth(const Workspace& ws, const std::string& cell) {
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const PortClasses ports = classify_ports(sub);
    const std::string hash = ws.emit_deck(write_truth_deck(ws.deck_template("truth.sp"), sub, ports, ws.kit));
    ws.write_runs(ws.work(cell) + "/truth.runs", {hash});
}

void stage_recognise(const Workspace& ws, const std::string& cell) {
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const PortClasses ports = classify_ports(sub);
    const auto runs = ws.read_runs(ws.work(cell) + "/truth.runs");
    std::ifstream in(ws.results(runs.at(0)));
    if (!in) throw std::runtime_error("truth table of " + cell + " has not been run");
    const TruthTable table = read_truth_results(in, ports);
    const Recognition recognition = recognise(cell, ports, table);
    json value = to_json(recognition);
    value["run"] = runs.at(0);
    ws.write_json(ws.work(cell) + "/recognition.json", value);
    int states = 0;
    for (const auto& group : recognition.groups) states += static_cast<int>(group.states.size());
    std::cout << cell << ": " << recognition.arcs << " arcs, " << recognition.groups.size() << " timing groups, "
              << states << " side states\n";
    for (const auto& [output, function] : recognition.functions) std::cout << "  " << output << " = " << function << "\n";
}

}  // namespace approxeffort
