// ============================================================================
// unseen.hpp : unseen-point gate positions and verdict
// ============================================================================
#pragma once

#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "doe/designs.hpp"
#include "common/table.hpp"

namespace approxeffort {

// ============================================================================
// positions
// ============================================================================

// Inside a segment [a, b] a coordinate is a + f (b - a), with f the first of
// 0.3, 0.7, 0.4, 0.6, 0.2, 0.8, 0.35 and 0.65 that lies farther than 1e-3 of
// the segment from every point of the written index, the sub-grid and the
// middles of both. Both functions throw when no fraction fits or when the
// sub-grid leaves the index's range.

// kind is "edge", "last" or "interior"
struct GatePosition {
    double slew_ns, load_pf;
    std::string kind;
};

// Every sub-grid load segment at the smallest and largest sub-grid slew,
// every sub-grid slew segment at the smallest and largest sub-grid load, then
// one "last" position in the last interval of both axes of the written index,
// whose fraction starts at 0.7 to keep it apart from the interior ones.
std::vector<GatePosition> edge_positions(const Grid& sub_grid, const Grid& index);

// one position inside every sub-grid cell, away from its middles
std::vector<GatePosition> interior_positions(const Grid& sub_grid, const Grid& index);

// ============================================================================
// deck spans
// ============================================================================

// One deck's span: factor points over a product of slews and loads.
struct UnseenSpan {
    std::string kind;
    std::vector<int> points;
    std::vector<double> slews_ns, loads_pf;
};

// The edge positions fall into two products, the last position is one, and
// the interior positions are cut into at most eight blocks of cells, each run
// at one Latin-hypercube point, so that every cell gets one point in turn.
// points is the number of Latin-hypercube points, and the span order fixes
// the deck order.
std::vector<UnseenSpan> unseen_spans(const Grid& sub_grid, const std::vector<GatePosition>& edges,
                                     const std::vector<GatePosition>& interior, int points);

// ============================================================================
// verdict
// ============================================================================

// One comparison with a direct run. A missing direct value makes the verdict
// throw.
struct GateSample {
    std::string group, edge, quantity;
    int point = -1;
    Coded x{};
    GatePosition position{};
    double predicted_ns = 0;
    std::optional<double> direct_ns;
};

// the place, figures and factor point of one sample as json; a sample
// without a direct value writes null
nlohmann::json gate_sample_json(const GateSample& sample);

struct GateWorst {
    std::string group, edge;
    double share = 0;
    GateSample at;
};

// The share of every sample is its error over the bound at the direct value,
// and the gate passes when no share is over 1.
struct GateVerdict {
    std::vector<GateWorst> worst;  // per group and edge, first-seen order
    double worst_share = 0;
    bool pass = false;
};

GateVerdict judge_unseen(const std::vector<GateSample>& samples);

// one line per group and edge
std::string format_verdict(const GateVerdict& verdict);

}  // namespace approxeffort
