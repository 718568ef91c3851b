// ============================================================================
// surrogate.hpp : nominal table plus interpolated process shift
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "doe/designs.hpp"
#include "fit/response_surface.hpp"
#include "common/table.hpp"

namespace approxeffort {

// Logical-effort surfaces of one sub-grid slew. A single line carries g and p
// as surfaces over the factors; segments carry the value at every sub-grid
// load, which is the same as a g and p per load segment.
struct SlewSurfaces {
    double slew_ns = 0;
    bool single_line = false;
    double line_share = 0;             // worst line error over the design points, share of the bound
    SurfaceFit g, p;                   // single line
    std::vector<SurfaceFit> ends_ps;   // segments, one per sub-grid load
};

// One table of a timing group (cell_rise, rise_transition, cell_fall or
// fall_transition): T(s, C, x) = Tnom(s, C) + S(s, C, x), where S is the
// shift D(x) - D(0) at the sub-grid nodes, interpolated by tensor monotone
// cubic (see shift_at). Tnom is interpolated bilinearly as Liberty is.
struct TableSurrogate {
    std::string name;
    Table2 nominal;                    // written index, ns
    Grid sub_grid;
    double tau_ps = 0;
    double input_pf = 0;
    std::vector<SlewSurfaces> slews;   // one per sub-grid slew

    // D at one node, ns
    double node_ns(std::size_t slew, std::size_t load, const Coded& x) const;

    // D(x) - D(0) over the sub-grid, ns
    Table2 shift(const Coded& x) const;

    // Throws for a position outside the written index.
    double predict(const Coded& x, double slew_ns, double load_pf) const;

    void validate() const;
};

// Fits one table over a design. values_ns[point][slew][load] holds the direct
// runs at the design points on the sub-grid. A slew uses one line when it fits
// every design point within line_share of the bound, else load segments.
TableSurrogate fit_table_surrogate(const std::string& name, const Table2& nominal, const Grid& sub_grid,
                                   const Design& design,
                                   const std::vector<std::vector<std::vector<double>>>& values_ns, double tau_ps,
                                   double input_pf, double line_share = 0.15);

// every fit of the table, for the figure summary
std::vector<FitFigures> table_figures(const TableSurrogate& table);

nlohmann::json surrogate_to_json(const TableSurrogate& table);
TableSurrogate surrogate_from_json(const nlohmann::json& value);

}  // namespace approxeffort
