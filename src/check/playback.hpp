// ============================================================================
// playback.hpp : places of the slow3s playback
// ============================================================================
#pragma once

#include <vector>

#include "check/unseen.hpp"
#include "common/table.hpp"

namespace approxeffort {

// Nine places of one group: five index entries (the four corners and the
// middle, kind "grid") and four off the index, at 0.37 of a segment from its
// lower end (kind "off_slew" and "off_load", each on an index point of the
// other axis, and "off_both") and at 0.63 of the last interval of both axes
// (kind "last"). Throws for an index under 3 x 3 points.
std::vector<GatePosition> playback_positions(const Grid& index);

}  // namespace approxeffort
