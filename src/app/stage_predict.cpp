// ============================================================================
// stage_predict.cpp : delay and transition at a factor point
// ============================================================================
#include "app/flow.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <optional>
#include <stdexcept>

#include "app/stages.hpp"
#include "fit/surrogate.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

double number_of(const std::string& text, const std::string& what) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value))
        throw std::runtime_error(what + " '" + text + "' is no number");
    return value;
}

Coded point_of(const std::string& text) {
    std::vector<std::string> parts(1);
    for (char c : text) {
        if (c == ',') parts.emplace_back();
        else parts.back() += c;
    }
    if (parts.size() != 4)
        throw std::runtime_error("--point takes four factors x1,x2,x3,x4, got " + std::to_string(parts.size()));
    Coded x{};
    for (std::size_t k = 0; k < 4; ++k) x[k] = number_of(parts[k], "factor x" + std::to_string(k + 1));
    return x;
}

json read_model(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read model file " + path + "; run make first");
    try {
        return json::parse(in);
    } catch (const json::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

}  // namespace

void stage_predict(const Workspace& ws, const std::string& cell, const std::vector<std::string>& options) {
    std::optional<Coded> x;
    std::optional<double> slew, load;
    for (std::size_t i = 0; i < options.size(); i += 2) {
        if (i + 1 >= options.size()) throw std::runtime_error("option " + options[i] + " needs a value");
        if (options[i] == "--point") x = point_of(options[i + 1]);
        else if (options[i] == "--slew") slew = number_of(options[i + 1], "slew");
        else if (options[i] == "--load") load = number_of(options[i + 1], "load");
        else throw std::runtime_error("unknown option " + options[i] + "; predict takes --point, --slew and --load");
    }
    if (!x) throw std::runtime_error("predict needs --point x1,x2,x3,x4");
    if (slew.has_value() != load.has_value()) throw std::runtime_error("--slew and --load go together");

    const std::string path = ws.build + "/model/" + cell + ".json";
    const json model = read_model(path);
    std::printf("%s at x = (%g, %g, %g, %g), design %s\n", cell.c_str(), (*x)[0], (*x)[1], (*x)[2], (*x)[3],
                model.at("design").at("name").get<std::string>().c_str());
    try {
        for (const auto& group : model.at("groups")) {
            const std::string label = group.at("related_pin").get<std::string>() + "->" +
                                      group.at("output").get<std::string>() + " " +
                                      group.at("timing_sense").get<std::string>();
            for (const char* name : table_names) {
                const TableSurrogate table = surrogate_from_json(group.at("surrogate").at(name));
                if (slew) {
                    std::printf("  %-26s %-16s %10.6g ns at %g ns, %g pF\n", label.c_str(), name,
                                table.predict(*x, *slew, *load), *slew, *load);
                    continue;
                }
                std::printf("  %-26s %-16s ns; rows slew ns, columns load pF\n  %10s", label.c_str(), name, "");
                for (double column : table.nominal.grid.loads_pf) std::printf(" %10.4g", column);
                std::printf("\n");
                for (double row : table.nominal.grid.slews_ns) {
                    std::printf("  %10.4g", row);
                    for (double column : table.nominal.grid.loads_pf)
                        std::printf(" %10.6g", table.predict(*x, row, column));
                    std::printf("\n");
                }
            }
        }
    } catch (const json::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

}  // namespace approxeffort
