// ============================================================================
// table.cpp : two-axis timing tables with Liberty interpolation
// ============================================================================
#include "common/table.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace approxeffort {

namespace {

// lower point of the interval used for x, edge interval outside the axis
std::size_t interval(const std::vector<double>& axis, double x) {
    if (x <= axis.front())
        return 0;
    if (x >= axis.back())
        return axis.size() - 2;
    const auto upper = std::upper_bound(axis.begin(), axis.end(), x);
    return static_cast<std::size_t>(upper - axis.begin()) - 1;
}

}  // namespace

bool operator==(const Grid& left, const Grid& right) {
    return left.slews_ns == right.slews_ns && left.loads_pf == right.loads_pf;
}

bool operator!=(const Grid& left, const Grid& right) { return !(left == right); }

void validate_axis(const std::vector<double>& axis, const std::string& name) {
    if (axis.size() < 2)
        throw std::invalid_argument(name + " axis needs at least 2 points, has " +
                                    std::to_string(axis.size()));
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            throw std::invalid_argument(name + " axis point " + std::to_string(i) + " is not finite");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw std::invalid_argument(name + " axis is not strictly increasing at point " +
                                        std::to_string(i));
    }
}

void validate_grid(const Grid& grid) {
    validate_axis(grid.slews_ns, "slew");
    validate_axis(grid.loads_pf, "load");
}

void Table2::validate() const {
    validate_grid(grid);
    if (values.size() != grid.slews_ns.size())
        throw std::invalid_argument("table has " + std::to_string(values.size()) + " slew rows, grid has " +
                                    std::to_string(grid.slews_ns.size()) + " slews");
    for (std::size_t s = 0; s < values.size(); ++s) {
        if (values[s].size() != grid.loads_pf.size())
            throw std::invalid_argument("table row " + std::to_string(s) + " has " +
                                        std::to_string(values[s].size()) + " values, grid has " +
                                        std::to_string(grid.loads_pf.size()) + " loads");
        for (std::size_t l = 0; l < values[s].size(); ++l)
            if (!std::isfinite(values[s][l]))
                throw std::invalid_argument("table value [" + std::to_string(s) + "][" + std::to_string(l) +
                                            "] is not finite");
    }
}

double Table2::at(double slew_ns, double load_pf) const {
    validate();
    if (!std::isfinite(slew_ns) || !std::isfinite(load_pf))
        throw std::invalid_argument("table lookup point is not finite");

    const auto& slews = grid.slews_ns;
    const auto& loads = grid.loads_pf;
    const std::size_t s = interval(slews, slew_ns);
    const std::size_t l = interval(loads, load_pf);
    const double ts = (slew_ns - slews[s]) / (slews[s + 1] - slews[s]);
    const double tl = (load_pf - loads[l]) / (loads[l + 1] - loads[l]);

    return (1 - ts) * (1 - tl) * values[s][l] + (1 - ts) * tl * values[s][l + 1] +
           ts * (1 - tl) * values[s + 1][l] + ts * tl * values[s + 1][l + 1];
}

nlohmann::json grid_json(const Grid& grid) { return {{"slews_ns", grid.slews_ns}, {"loads_pf", grid.loads_pf}}; }

Grid grid_from(const nlohmann::json& value) {
    Grid grid;
    grid.slews_ns = value.at("slews_ns").get<std::vector<double>>();
    grid.loads_pf = value.at("loads_pf").get<std::vector<double>>();
    validate_grid(grid);
    return grid;
}

nlohmann::json table_json(const Table2& table) { return {{"grid", grid_json(table.grid)}, {"values_ns", table.values}}; }

Table2 table_from(const nlohmann::json& value) {
    Table2 table;
    table.grid = grid_from(value.at("grid"));
    table.values = value.at("values_ns").get<std::vector<std::vector<double>>>();
    table.validate();
    return table;
}

}  // namespace approxeffort
