// ============================================================================
// shift_check.hpp : process shift interpolation check on the sub-grid
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "common/table.hpp"

namespace approxeffort {

// A middle lies on a slew segment at a node load, or on a load segment at a
// node slew.
struct ShiftMiddle {
    double slew_ns, load_pf;
    bool slew_middle;
};

// every segment middle of the sub-grid in both axes, sorted by slew then load
std::vector<ShiftMiddle> shift_middles(const Grid& sub_grid);

// One direct run at a factor point and a middle. nominal_ns is the direct run
// at x = 0 at the same middle, and node_shift holds D(x) - D(0) at the nodes
// of the sub-grid for that factor point.
struct ShiftSample {
    std::string label;
    ShiftMiddle middle;
    const Table2* node_shift;
    double direct_ns, nominal_ns;
};

struct ShiftCheck {
    double share = 0;
    double worst_share = 0;
    std::string worst_at;
    std::vector<double> added_slews_ns, added_loads_pf;
    int samples = 0;
};

// Compares the shift interpolated by shift_at (monotone cubic) with the
// direct one at every sample. The share is taken of the bound at the direct
// value, and a middle whose share is over the given share adds its
// coordinate in the axis of its segment.
ShiftCheck check_shift(const Grid& sub_grid, const std::vector<ShiftSample>& samples, double share);

// Outcome of one round of the check
struct ShiftStep {
    std::vector<double> slews_ns, loads_pf;
    bool settled = false;
    bool within = false;
};

// rounds that add every segment over the share
constexpr int shift_full_rounds = 2;

// The sub-grid is refined to the check's share, and the worst share is judged
// against the threshold, which also holds the time-step error. Each segment
// over the share gains its middle and the index points inside it. After
// shift_full_rounds rounds, a round adds points only while the segments over
// the share are at most one in each axis, because a narrow ridge needs one
// segment more and a wider failure would cost whole rows and columns.
ShiftStep next_shift_step(const ShiftCheck& check, const Grid& sub_grid, const Grid& index, int rounds_done,
                          int max_rounds, double threshold);

// A segment whose middle misses gains the middle and every written index
// point inside it, because two rounds of halving cannot follow a bend that
// is narrower than a quarter of a kit segment.
std::vector<double> with_index_points(const std::vector<double>& axis, const std::vector<double>& middles,
                                      const std::vector<double>& index);

}  // namespace approxeffort
