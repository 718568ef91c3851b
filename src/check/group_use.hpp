// ============================================================================
// group_use.hpp : whether a timing group's cell enters a library
// ============================================================================
#pragma once

#include <string>

#include "fit/index_points.hpp"

namespace approxeffort {

// Measured figures of one timing group, each against its own limit: the
// Liberty interpolation share, the shift check against its threshold after
// the last round, and the unseen-point gate's worst share of the bound.
struct GroupFigures {
    double interpolation_share = 0;
    double shift_share = 0;
    double shift_threshold = 0;
    double unseen_share = 0;
};

// The figures that miss, as text; empty when the group meets every limit.
// A figure that is not a measured number throws.
std::string group_misses(const GroupFigures& figures, double interpolation_limit = interpolation_share);

// A group that misses is left out, with its whole cell, only when the pending
// list names it; unlisted it throws, and a listed group that meets every
// limit throws too, because its row must go.
GroupUse group_use(const std::string& group, const GroupFigures& figures, bool listed_as_miss);

}  // namespace approxeffort
