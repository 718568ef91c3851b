// ============================================================================
// table.hpp : two-axis timing tables with Liberty interpolation
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace approxeffort {

struct Grid {
    std::vector<double> slews_ns, loads_pf;
};

bool operator==(const Grid& left, const Grid& right);
bool operator!=(const Grid& left, const Grid& right);

// Throws unless the axis is finite, strictly increasing and has 2 or more points.
void validate_axis(const std::vector<double>& axis, const std::string& name);
void validate_grid(const Grid& grid);

struct Table2 {
    Grid grid;
    std::vector<std::vector<double>> values;  // [slew][load]

    // Bilinear inside the grid, linear extrapolation from the edge interval
    // outside it, as OpenSTA does.
    double at(double slew_ns, double load_pf) const;

    void validate() const;
};

// json forms of a grid ({slews_ns, loads_pf}) and a table ({grid, values_ns});
// reading validates what it reads
nlohmann::json grid_json(const Grid& grid);
Grid grid_from(const nlohmann::json& value);
nlohmann::json table_json(const Table2& table);
Table2 table_from(const nlohmann::json& value);

}  // namespace approxeffort
