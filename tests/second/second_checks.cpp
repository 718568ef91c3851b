// ============================================================================
// second_checks.cpp : second computations of the reported figures
// ============================================================================
#include "second_lib.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <future>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace second_checks;

int main(int argc, char** argv) {
    if (argc > 3) {
        std::cerr << "usage: second_checks [project root [build folder]]\n";
        return 2;
    }
    Inputs inputs;
    inputs.root = argc >= 2 ? argv[1] : ".";
    const std::string build = argc == 3 ? argv[2] : inputs.root + "/build";
    inputs.work = build + "/second";
    inputs.mapping_liberty_path = build + "/work/mapping/tt.lib";
    inputs.mapping_log_path = build + "/work/mapping/tt/sta.log";
    const char* kit = std::getenv("PDK_ROOT");
    if (kit == nullptr || *kit == '\0') {
        std::cerr << "second_checks: PDK_ROOT is not set\n";
        return 1;
    }
    inputs.kit = kit;

    try {
        for (const std::string file : {"/sky130A/libs.tech/combined/sky130.lib.spice",
                                       "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"})
            if (!std::ifstream(inputs.kit + file)) throw std::runtime_error("kit file missing: " + inputs.kit + file);
        if (std::system(("mkdir -p '" + inputs.work + "'").c_str()) != 0)
            throw std::runtime_error("cannot create " + inputs.work);
        inputs.factors = load_json(inputs.root + "/reports/factor_table.json");
        inputs.inverter_points = load_json(build + "/cells/slow3s/sky130_fd_sc_hd__inv_1.points.json");
        inputs.inverter_slow_liberty = read_file(build + "/cells/slow3s/sky130_fd_sc_hd__inv_1.lib");
        inputs.inverter_typical_liberty = read_file(build + "/cells/tt/sky130_fd_sc_hd__inv_1.lib");
    } catch (const std::exception& error) {
        std::cerr << "second_checks: " << error.what() << "\n";
        return 1;
    }

    // models; a missing one fails only its rows, so check 6 finds no digest then
    try {
        inputs.inverter_model_sha256 = file_sha256(build + "/model/sky130_fd_sc_hd__inv_1.json");
    } catch (const std::exception&) {
    }
    for (const CellBench& cell : sample_cells) {
        try {
            inputs.models[cell.name] = load_json(build + "/model/sky130_fd_sc_hd__" + cell.name + ".json");
        } catch (const std::exception& error) {
            inputs.unread_models[cell.name] = error.what();
        }
    }

    // The ngspice sessions are independent, so they run side by side.
    std::vector<CellPlan> plans;
    for (const CellBench& cell : sample_cells) plans.push_back(plan_cell(inputs, cell.name));
    std::vector<std::future<Session>> running;
    for (const CellPlan& plan : plans)
        running.push_back(std::async(std::launch::async, run_cell, std::cref(inputs), std::cref(plan)));
    auto guarded = [&](const std::string& id, const std::string& figure,
                       std::function<std::vector<Row>(const Inputs&)> check) {
        try {
            return check(inputs);
        } catch (const std::exception& error) {
            return std::vector<Row>{failed_row(id, figure, error.what())};
        }
    };
    auto threshold = std::async(std::launch::async, guarded, "1", "threshold voltages", check_threshold);

    std::vector<Row> rows = guarded("6", "slow 3-sigma point of inv_1", check_slow_point);
    for (const Row& row : guarded("8", "tt path delay", check_path_delay)) rows.push_back(row);
    for (const Row& row : threshold.get()) rows.push_back(row);
    std::vector<Session> sessions;
    for (auto& session : running) sessions.push_back(session.get());
    for (const Row& row : cell_rows(inputs, plans, sessions)) rows.push_back(row);
    std::sort(rows.begin(), rows.end(), [](const Row& a, const Row& b) { return a.id < b.id; });

    std::printf("%-4s %-34s %-4s %12s %12s %12s %10s  %s\n", "id", "figure", "unit", "flow", "second",
                "difference", "limit", "result");
    int failures = 0;
    for (const Row& row : rows) {
        print(row);
        if (!row.pass) ++failures;
    }
    std::printf("second checks: %zu rows, %d failed\n", rows.size(), failures);
    return failures == 0 ? 0 : 1;
}
