// ============================================================================
// stage_device.cpp : device bench and factor table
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

void stage_vth(const Workspace& ws) {
    const std::string hash =
        ws.emit_deck(write_vth_deck(ws.deck_template("vth.sp"), ThresholdBench{}, ws.deck_context(), ws.conditions));
    ws.write_runs(ws.build + "/work/vth.runs", {hash});
}

void stage_factors(const Workspace& ws, const std::string& committed, bool write) {
    const auto runs = ws.read_runs(ws.build + "/work/vth.runs");
    std::ifstream in(ws.results(runs.at(0)));
    if (!in) throw std::runtime_error("device bench has not been run");
    FactorTable measured = read_vth_results(in, ws.results(runs.at(0)));
    measured.run = runs.at(0);
    if (write) {
        json value = factor_table_to_json(measured);
        value["generated_by"] = "approxeffort factors --write (decks/vth.sp, constant current 100 nA x W/L at |Vds| 0.1 V)";
        value["ngspice"] = ws.deck_context().ngspice;
        value["kit_digest"] = ws.deck_context().kit_digest;
        ws.write_json(committed, value);
    }
    const FactorTable table = factor_table_from_json(ws.read_json(committed));
    // The committed table sets the deck values; a fresh measurement must agree with it.
    check_factor_table(table, measured);
    ws.write_json(ws.build + "/work/factors.json", factor_table_to_json(table));
    std::cout << "Vth,n " << format_number_as("%.4f", table.vth_n) << " V, Vth,p " << format_number_as("%.4f", table.vth_p)
              << " V (run " << table.run << ")\n";
}

}  // namespace approxeffort
