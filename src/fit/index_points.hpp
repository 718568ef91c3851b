// ============================================================================
// index_points.hpp : index points for the Liberty interpolation share
// ============================================================================
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "common/table.hpp"

namespace approxeffort {

// index points and the arithmetic middle of every segment, sorted
std::vector<double> refine_axis(const std::vector<double>& index);

struct InterpolationCheck {
    double worst_share;  // worst error / bound over all checked points
    std::vector<double> added_slews_ns, added_loads_pf;
    int points_checked;
    double worst_slew_ns, worst_load_pf;
};

// Compares the Liberty interpolation of the index-point values with the
// refined table at every refined point that is not an index point. A point
// whose error is over the share of the bound adds its middle coordinate. A
// point that is a middle in both axes adds the middle of each axis whose own
// one-axis interpolation error is over the share, or else of the axis with
// the larger one-axis error, so that a bend in one axis does not add points
// to the other.
InterpolationCheck check_interpolation(const Grid& index, const Table2& refined, double share = 0.30);

// index grid with the given points added, duplicates removed
Grid merge_points(const Grid& grid, const std::vector<double>& slews, const std::vector<double>& loads);

// One check of the whole sweep on one index. The points it asks for are
// added only when applied is set, which the round limit can prevent.
struct RefinementRound {
    double worst_share;
    std::vector<double> slews_ns, loads_pf;
    bool applied;
};

struct Refinement {
    Grid index;
    std::vector<RefinementRound> rounds;
    double worst_share_before, worst_share_after;
    bool converged;
};

// Returns every table of the sweep (delay and transition, both edges, every
// state) on the refined grid of the given index.
using RefinedSweep = std::function<std::vector<Table2>(const Grid& index)>;

// Checks and extends the index for at most max_rounds rounds of added
// points. The sweep is called once more after the last round to measure the
// error on the final index.
Refinement refine_index(const Grid& start, int max_rounds, const RefinedSweep& sweep, double share = 0.30);

}  // namespace approxeffort

namespace approxeffort {

// share of the bound allowed to Liberty interpolation between index points
constexpr double interpolation_share = 0.30;

// Middles are refined to this share, because points between the middles and
// the index points measured up to 1.08 times the middle's error.
constexpr double interpolation_target = 0.27;

enum class GroupUse { write, leave_out };

}  // namespace approxeffort
