// ============================================================================
// stage_predict.cpp : delay and transition at a factor point
// ============================================================================
#include "app/flow.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <stdexcept>

#include "app/stages.hpp"
#include "fit/predict_input.hpp"
#include "fit/slow_point.hpp"
#include "fit/surrogate.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

using PositionPrinter = std::function<void(const std::string& label, const char* name, const TableSurrogate&)>;
using EntryValue = std::function<double(const TableSurrogate&, double slew_ns, double load_pf)>;

// Every table of every group at one position, or the value of every entry of
// the written index.
void print_tables(const std::string& path, const json& model, bool at_position, const PositionPrinter& print_position,
                  const EntryValue& value) {
    try {
        for (const auto& group : model.at("groups")) {
            const std::string label = group.at("related_pin").get<std::string>() + "->" +
                                      group.at("output").get<std::string>() + " " +
                                      group.at("timing_sense").get<std::string>();
            for (const char* name : table_names) {
                const TableSurrogate table = surrogate_from_json(group.at("surrogate").at(name));
                if (at_position) {
                    print_position(label, name, table);
                    continue;
                }
                std::printf("  %-26s %-16s ns; rows slew ns, columns load pF\n  %10s", label.c_str(), name, "");
                for (double column : table.nominal.grid.loads_pf) std::printf(" %10.4g", column);
                std::printf("\n");
                for (double row : table.nominal.grid.slews_ns) {
                    std::printf("  %10.4g", row);
                    for (double column : table.nominal.grid.loads_pf) std::printf(" %10.6g", value(table, row, column));
                    std::printf("\n");
                }
            }
        }
    } catch (const json::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

}  // namespace

void stage_predict(const Workspace& ws, const std::string& cell, const std::vector<std::string>& options) {
    std::optional<Coded> x;
    std::optional<double> slew, load;
    bool slow3s = false;
    std::size_t i = 0;
    while (i < options.size()) {
        if (options[i] == "--slow3s") {
            slow3s = true;
            ++i;
            continue;
        }
        if (i + 1 >= options.size()) throw std::runtime_error("option " + options[i] + " needs a value");
        if (options[i] == "--point") x = parse_point(options[i + 1]);
        else if (options[i] == "--slew") slew = parse_number(options[i + 1], "slew");
        else if (options[i] == "--load") load = parse_number(options[i + 1], "load");
        else throw std::runtime_error("unknown option " + options[i] + "; predict takes --point or --slow3s, --slew and --load");
        i += 2;
    }
    if (slow3s && x) throw std::runtime_error("--slow3s takes each entry's own point, so it goes without --point");
    if (!x && !slow3s) throw std::runtime_error("predict needs --point x1,x2,x3,x4 or --slow3s");
    if (slew.has_value() != load.has_value()) throw std::runtime_error("--slew and --load go together");

    const std::string path = ws.build + "/model/" + cell + ".json";
    const json model = read_model_file(path);
    const std::string design = model.at("design").at("name").get<std::string>();

    // each entry at its own slow 3-sigma point
    if (slow3s) {
        std::printf("%s slow 3-sigma, each entry at the unit vector along its gradient at x = 0, design %s\n",
                    cell.c_str(), design.c_str());
        print_tables(
            path, model, slew.has_value(),
            [&](const std::string& label, const char* name, const TableSurrogate& table) {
                const SlowPoint point = slow_point(table, *slew, *load);
                std::printf("  %-26s %-16s %10.6g ns at %g ns, %g pF; x = (%.6f, %.6f, %.6f, %.6f), "
                            "nominal %.6g ns, 3 sigma %.6g ns\n",
                            label.c_str(), name, point.value_ns, *slew, *load, point.x[0], point.x[1], point.x[2],
                            point.x[3], point.nominal_ns, point.three_sigma_ns);
            },
            [](const TableSurrogate& table, double row, double column) {
                return slow_point(table, row, column).value_ns;
            });
        return;
    }

    // one factor point
    try {
        require_in_range(*x, factor_range(model));
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
    std::printf("%s at x = (%g, %g, %g, %g), design %s\n", cell.c_str(), (*x)[0], (*x)[1], (*x)[2], (*x)[3],
                design.c_str());
    print_tables(
        path, model, slew.has_value(),
        [&](const std::string& label, const char* name, const TableSurrogate& table) {
            std::printf("  %-26s %-16s %10.6g ns at %g ns, %g pF\n", label.c_str(), name,
                        table.predict(*x, *slew, *load), *slew, *load);
        },
        [&](const TableSurrogate& table, double row, double column) { return table.predict(*x, row, column); });
}

}  // namespace approxeffort
