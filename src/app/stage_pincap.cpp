// ============================================================================
// stage_pincap.cpp : input pin capacitance deck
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

void stage_pincap(const Workspace& ws, const std::string& cell) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const PinCapBench bench = pincap_bench(ws, cell, recognition);
    const std::string hash =
        ws.emit_deck(write_pincap_deck(ws.deck_template("pincap.sp"), sub, bench, ws.deck_context(), ws.conditions));
    ws.write_runs(ws.work(cell) + "/pincap.runs", {hash});
}

}  // namespace approxeffort
