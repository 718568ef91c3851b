// ============================================================================
// slow3s_sigma.hpp : 3 sigma from direct axial runs, and its entries
// ============================================================================
#pragma once

#include <array>
#include <cstddef>
#include <utility>
#include <vector>

#include "common/table.hpp"

namespace approxeffort {

// One figure of one entry run at nominal and at each factor's +1 and -1.
struct AxialRuns {
    double nominal_ns = 0;
    std::array<double, 4> plus_ns{}, minus_ns{};
};

// With sigma 1/3 coded, each half difference is that factor's 3 sigma, so
// 3 sigma of the entry is their root sum of squares.
struct SigmaFigure {
    std::array<double, 4> half_differences_ns{};
    double three_sigma_ns = 0;
    double reference_ns = 0;   // nominal plus 3 sigma
};

// Throws when a run is no number.
SigmaFigure sigma_from_axial(const AxialRuns& runs);

// Direction of a recorded slow point against the direct half differences.
// Along a direction at angle theta from the true gradient the linear figure
// is 3 sigma times cos(theta), so a cosine of at least 0.9 holds that figure
// within 10% of 3 sigma, the bound of the Monte Carlo sigma. Below a direct
// 3 sigma of 1 ps the direction is time-step noise and is printed, not
// judged. share is (1 - cosine) / (1 - 0.9) where judged, else 0.
constexpr double direction_limit = 0.9;
constexpr double direction_floor_ns = 1e-3;
struct DirectionFigure {
    double cosine = 0;
    bool judged = false;
    double share = 0;
};

// Throws when the point is no unit vector within its four-decimal rounding
// or a figure is no number.
DirectionFigure slow_point_direction(const SigmaFigure& figure, const std::array<double, 4>& recorded);

// Entries of the written index that lie off the sub-grid's nodes, so that no
// design run is reused: the one nearest the middle of the index, and the one
// nearest the middle load at the largest slew that has such an entry. Ties
// take the smaller slew, then the smaller load. Throws when the written index
// has no such entry.
struct SigmaEntries {
    std::pair<std::size_t, std::size_t> middle, slowest_slew;
};
SigmaEntries sigma_entries(const Grid& index, const Grid& sub_grid);

}  // namespace approxeffort
