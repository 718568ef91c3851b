// ============================================================================
// test_check_unseen.cpp : tests of the unseen-point gate
// ============================================================================
#include <algorithm>
#include <cmath>
#include <iterator>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "fit/index_points.hpp"
#include "check/unseen.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

const Grid sub_grid{{0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5}, {0.0005, 0.001, 0.003, 0.007, 0.018, 0.045, 0.11}};

// The slew 0.8 lies at 0.3 of the sub-grid segment 0.5 to 1.5, so that
// segment takes 0.7 instead.
const Grid written_index{{0.01, 0.02, 0.035, 0.05, 0.1, 0.2, 0.5, 0.8, 1.5},
                         {0.0005, 0.001, 0.0015, 0.003, 0.007, 0.018, 0.045, 0.078, 0.11}};

std::vector<double> refined_points(const std::vector<double>& sub_axis, const std::vector<double>& index_axis) {
    std::vector<double> points = refine_axis(index_axis);
    const std::vector<double> sub_points = refine_axis(sub_axis);
    points.insert(points.end(), sub_points.begin(), sub_points.end());
    return points;
}

// segment of the axis that holds value strictly inside, or -1
int segment_of(const std::vector<double>& axis, double value) {
    for (std::size_t i = 0; i + 1 < axis.size(); ++i)
        if (axis[i] < value && value < axis[i + 1])
            return static_cast<int>(i);
    return -1;
}

// farther than 1e-3 of the segment from every refined point
void expect_clear(double value, const std::vector<double>& axis, const std::vector<double>& refined) {
    const int segment = segment_of(axis, value);
    ASSERT_GE(segment, 0) << value << " is not strictly inside a segment";
    const double length = axis[segment + 1] - axis[segment];
    for (double point : refined)
        EXPECT_GT(std::fabs(value - point), 1e-3 * length) << value << " lies on refined point " << point;
}

GateSample gate_sample(const std::string& group, const std::string& edge, const std::string& quantity, double predicted_ns,
                  std::optional<double> direct_ns, int point = 0) {
    GateSample result;
    result.group = group;
    result.edge = edge;
    result.quantity = quantity;
    result.point = point;
    result.x = {0.25, -0.5, 0.75, -0.125};
    result.position = {0.35, 0.0021, "interior"};
    result.predicted_ns = predicted_ns;
    result.direct_ns = direct_ns;
    return result;
}

const GateWorst& worst_of(const GateVerdict& verdict, const std::string& group, const std::string& edge) {
    const auto found = std::find_if(verdict.worst.begin(), verdict.worst.end(), [&](const GateWorst& worst) {
        return worst.group == group && worst.edge == edge;
    });
    if (found == verdict.worst.end())
        throw std::runtime_error("no worst entry for " + group + " " + edge);
    return *found;
}

}  // namespace

// ============================================================================
// positions
// ============================================================================

TEST(FitUnseen, EdgePositionsCountAndKinds) {
    const std::vector<GatePosition> positions = edge_positions(sub_grid, written_index);
    ASSERT_EQ(positions.size(), 25u);
    for (std::size_t i = 0; i + 1 < positions.size(); ++i)
        EXPECT_EQ(positions[i].kind, "edge") << i;
    EXPECT_EQ(positions.back().kind, "last");
}

TEST(FitUnseen, EdgePositionsLieOnOuterLinesAndClear) {
    const std::vector<double> slew_points = refined_points(sub_grid.slews_ns, written_index.slews_ns);
    const std::vector<double> load_points = refined_points(sub_grid.loads_pf, written_index.loads_pf);
    const auto& slews = sub_grid.slews_ns;
    const auto& loads = sub_grid.loads_pf;

    // every load segment at both outer slews, every slew segment at both outer loads
    std::vector<int> load_segments(2 * (loads.size() - 1), 0);
    std::vector<int> slew_segments(2 * (slews.size() - 1), 0);
    for (const GatePosition& position : edge_positions(sub_grid, written_index)) {
        if (position.kind != "edge")
            continue;
        const bool outer_slew = position.slew_ns == slews.front() || position.slew_ns == slews.back();
        const bool outer_load = position.load_pf == loads.front() || position.load_pf == loads.back();
        ASSERT_NE(outer_slew, outer_load) << position.slew_ns << " " << position.load_pf;
        if (outer_slew) {
            expect_clear(position.load_pf, loads, load_points);
            const int side = position.slew_ns == slews.front() ? 0 : 1;
            ++load_segments[side * (loads.size() - 1) + segment_of(loads, position.load_pf)];
        } else {
            expect_clear(position.slew_ns, slews, slew_points);
            const int side = position.load_pf == loads.front() ? 0 : 1;
            ++slew_segments[side * (slews.size() - 1) + segment_of(slews, position.slew_ns)];
        }
    }
    for (int count : load_segments)
        EXPECT_EQ(count, 1);
    for (int count : slew_segments)
        EXPECT_EQ(count, 1);
}

TEST(FitUnseen, LastPositionInLastIntervalOfIndex) {
    const GatePosition last = edge_positions(sub_grid, written_index).back();
    const auto& slews = written_index.slews_ns;
    const auto& loads = written_index.loads_pf;
    EXPECT_GT(last.slew_ns, slews[slews.size() - 2]);
    EXPECT_LT(last.slew_ns, slews.back());
    EXPECT_GT(last.load_pf, loads[loads.size() - 2]);
    EXPECT_LT(last.load_pf, loads.back());

    // 0.7 of the interval in both axes
    EXPECT_NEAR(last.slew_ns, 0.8 + 0.7 * 0.7, 1e-12);
    EXPECT_NEAR(last.load_pf, 0.078 + 0.7 * 0.032, 1e-12);

    expect_clear(last.slew_ns, slews, refined_points(sub_grid.slews_ns, slews));
    expect_clear(last.load_pf, loads, refined_points(sub_grid.loads_pf, loads));
}

TEST(FitUnseen, LastPositionMovesOffRefinedPoint) {
    // 0.7 of the last load interval is the sub-grid point 0.08, so 0.4 is taken
    const Grid sub{{0.01, 0.1, 1.5}, {0.001, 0.01, 0.08, 0.11}};
    const Grid index{{0.01, 0.1, 1.5}, {0.001, 0.01, 0.11}};
    const GatePosition last = edge_positions(sub, index).back();
    EXPECT_EQ(last.kind, "last");
    EXPECT_NEAR(last.load_pf, 0.01 + 0.4 * 0.1, 1e-12);
    EXPECT_NEAR(last.slew_ns, 0.1 + 0.7 * 1.4, 1e-12);
}

TEST(FitUnseen, InteriorPositionsOnePerCell) {
    const std::vector<double> slew_points = refined_points(sub_grid.slews_ns, written_index.slews_ns);
    const std::vector<double> load_points = refined_points(sub_grid.loads_pf, written_index.loads_pf);
    const auto& slews = sub_grid.slews_ns;
    const auto& loads = sub_grid.loads_pf;

    const std::vector<GatePosition> positions = interior_positions(sub_grid, written_index);
    ASSERT_EQ(positions.size(), 36u);
    std::vector<int> cells(36, 0);
    for (const GatePosition& position : positions) {
        EXPECT_EQ(position.kind, "interior");
        expect_clear(position.slew_ns, slews, slew_points);
        expect_clear(position.load_pf, loads, load_points);
        const int slew_segment = segment_of(slews, position.slew_ns);
        const int load_segment = segment_of(loads, position.load_pf);
        ASSERT_GE(slew_segment, 0);
        ASSERT_GE(load_segment, 0);
        ++cells[slew_segment * 6 + load_segment];
    }
    for (int count : cells)
        EXPECT_EQ(count, 1);
}

TEST(FitUnseen, FractionMovesPastAddedIndexPoint) {
    // segment 0.5 to 1.5: 0.3 gives the added index point 0.8, so 0.7 is taken
    const std::vector<GatePosition> interior = interior_positions(sub_grid, written_index);
    const int moved = std::count_if(interior.begin(), interior.end(), [](const GatePosition& position) {
        return std::fabs(position.slew_ns - 1.2) < 1e-12;
    });
    EXPECT_EQ(moved, 6);

    // without the added point the same segment takes 0.3
    const std::vector<GatePosition> plain = interior_positions(sub_grid, sub_grid);
    const int unmoved = std::count_if(plain.begin(), plain.end(), [](const GatePosition& position) {
        return std::fabs(position.slew_ns - 0.8) < 1e-12;
    });
    EXPECT_EQ(unmoved, 6);

    // the edge positions follow the same rule
    const std::vector<GatePosition> edge = edge_positions(sub_grid, written_index);
    const int edge_moved = std::count_if(edge.begin(), edge.end(), [](const GatePosition& position) {
        return position.kind == "edge" && std::fabs(position.slew_ns - 1.2) < 1e-12;
    });
    EXPECT_EQ(edge_moved, 2);
}

TEST(FitUnseen, ThrowsWhenNoFractionFits) {
    // an index with a point at every fraction of the sub-grid segment 0.1 to 1.1
    const Grid sub{{0.1, 1.1}, {0.001, 0.01}};
    const Grid index{{0.1, 0.3, 0.4, 0.45, 0.5, 0.7, 0.75, 0.8, 0.9, 1.1}, {0.001, 0.01}};
    expect_throw_with([&] { interior_positions(sub, index); }, "no gate position fits");
    expect_throw_with([&] { edge_positions(sub, index); }, "no gate position fits");
}

TEST(FitUnseen, ThrowsWhenSubGridLeavesIndex) {
    const Grid index{{0.02, 0.05, 1.5}, {0.0005, 0.001, 0.11}};
    EXPECT_THROW(edge_positions(sub_grid, index), std::invalid_argument);
    EXPECT_THROW(interior_positions(sub_grid, index), std::invalid_argument);

    const Grid short_loads{{0.01, 0.05, 1.5}, {0.0005, 0.001, 0.1}};
    EXPECT_THROW(edge_positions(sub_grid, short_loads), std::invalid_argument);
    EXPECT_THROW(interior_positions(sub_grid, short_loads), std::invalid_argument);
}

// ============================================================================
// verdict
// ============================================================================

TEST(FitUnseen, PercentSideLimit) {
    // direct 100 ps, bound 5 ps
    const GateVerdict over = judge_unseen({gate_sample("A->Y negative_unate", "fall", "delay", 0.105001, 0.100)});
    EXPECT_FALSE(over.pass);
    EXPECT_NEAR(over.worst_share, 1.0002, 1e-9);

    const GateVerdict inside = judge_unseen({gate_sample("A->Y negative_unate", "fall", "delay", 0.100 - 0.004999, 0.100)});
    EXPECT_TRUE(inside.pass);
    EXPECT_NEAR(inside.worst_share, 0.9998, 1e-9);
}

TEST(FitUnseen, FloorSideLimit) {
    // direct 10 ps, bound 2 ps
    const GateVerdict over = judge_unseen({gate_sample("A->Y negative_unate", "rise", "transition", 0.010 - 0.002001, 0.010)});
    EXPECT_FALSE(over.pass);
    EXPECT_NEAR(over.worst_share, 1.0005, 1e-9);

    const GateVerdict inside = judge_unseen({gate_sample("A->Y negative_unate", "rise", "transition", 0.011999, 0.010)});
    EXPECT_TRUE(inside.pass);
    EXPECT_NEAR(inside.worst_share, 0.9995, 1e-9);
}

TEST(FitUnseen, BoundTakesDirectValue) {
    // 5.2 ps off: over 5% of the direct 100 ps, inside 5% of 105.2 ps
    const GateVerdict low_direct = judge_unseen({gate_sample("A->Y negative_unate", "fall", "delay", 0.1052, 0.100)});
    EXPECT_FALSE(low_direct.pass);
    EXPECT_NEAR(low_direct.worst_share, 1.04, 1e-9);

    const GateVerdict high_direct = judge_unseen({gate_sample("A->Y negative_unate", "fall", "delay", 0.100, 0.1052)});
    EXPECT_TRUE(high_direct.pass);
    EXPECT_NEAR(high_direct.worst_share, 0.0052 / (0.05 * 0.1052), 1e-9);
}

TEST(FitUnseen, WorstPerGroupAndEdgeInBothOrders) {
    // direct 20 ps, bound 2 ps
    const std::vector<GateSample> forward = {
        gate_sample("A->Y negative_unate", "fall", "delay", 0.021, 0.020, 1),        // 0.5
        gate_sample("A->Y negative_unate", "fall", "transition", 0.0185, 0.020, 2),  // 0.75
        gate_sample("A->Y negative_unate", "rise", "delay", 0.0206, 0.020, 3),       // 0.3
        gate_sample("B->Y negative_unate", "fall", "delay", 0.0216, 0.020, 4),       // 0.8
        gate_sample("B->Y negative_unate", "fall", "transition", 0.0196, 0.020, 5),  // 0.2
    };
    const std::vector<GateSample> backward(forward.rbegin(), forward.rend());

    for (const auto& samples : {forward, backward}) {
        const GateVerdict verdict = judge_unseen(samples);
        ASSERT_EQ(verdict.worst.size(), 3u);
        EXPECT_TRUE(verdict.pass);
        EXPECT_NEAR(verdict.worst_share, 0.8, 1e-9);

        const GateWorst& a_fall = worst_of(verdict, "A->Y negative_unate", "fall");
        EXPECT_NEAR(a_fall.share, 0.75, 1e-9);
        EXPECT_EQ(a_fall.at.quantity, "transition");
        EXPECT_EQ(a_fall.at.point, 2);

        const GateWorst& a_rise = worst_of(verdict, "A->Y negative_unate", "rise");
        EXPECT_NEAR(a_rise.share, 0.3, 1e-9);
        EXPECT_EQ(a_rise.at.point, 3);

        const GateWorst& b_fall = worst_of(verdict, "B->Y negative_unate", "fall");
        EXPECT_NEAR(b_fall.share, 0.8, 1e-9);
        EXPECT_EQ(b_fall.at.quantity, "delay");
        EXPECT_EQ(b_fall.at.point, 4);
    }

    // first-seen order
    EXPECT_EQ(judge_unseen(forward).worst.front().group, "A->Y negative_unate");
    EXPECT_EQ(judge_unseen(backward).worst.front().group, "B->Y negative_unate");
}

TEST(FitUnseen, OneFailingSampleFailsTheGate) {
    const GateVerdict verdict = judge_unseen({
        gate_sample("A->Y negative_unate", "fall", "delay", 0.1, 0.1),
        gate_sample("B->Y negative_unate", "rise", "transition", 0.0230, 0.020),  // 1.5
        gate_sample("A->Y negative_unate", "rise", "delay", 0.02, 0.02),
    });
    EXPECT_FALSE(verdict.pass);
    EXPECT_NEAR(verdict.worst_share, 1.5, 1e-9);
}

TEST(FitUnseen, RejectsMissingOrGarbledValues) {
    expect_throw_with([] { judge_unseen({gate_sample("A->Y negative_unate", "fall", "delay", 0.1, std::nullopt, 6)}); },
                      "direct run is missing");
    expect_throw_with(
        [] {
            judge_unseen({gate_sample("A->Y negative_unate", "fall", "delay", 0.1, 0.1),
                          gate_sample("A->Y negative_unate", "rise", "delay", 0.1, std::nullopt)});
        },
        "A->Y negative_unate rise delay");
    expect_throw_with([] { judge_unseen({gate_sample("A->Y negative_unate", "fall", "delay", std::nan(""), 0.1)}); },
                      "predicted value is not a number");
    expect_throw_with([] { judge_unseen({gate_sample("A->Y negative_unate", "fall", "delay", 0.1, std::nan(""))}); },
                      "direct value is not a number");
    EXPECT_THROW(judge_unseen({}), std::invalid_argument);
}

TEST(FitUnseen, VerdictLines) {
    const GateVerdict verdict = judge_unseen({
        gate_sample("A->Y negative_unate", "fall", "delay", 0.021, 0.020, 1),
        gate_sample("A->Y negative_unate", "fall", "transition", 0.0185, 0.020, 2),
        gate_sample("A->Y negative_unate", "rise", "delay", 0.0206, 0.020, 3),
    });
    const std::string text = format_verdict(verdict);

    std::istringstream stream(text);
    std::vector<std::string> lines;
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    ASSERT_EQ(lines.size(), 2u);

    const std::string& fall = lines[0];
    for (const std::string part : {"A->Y negative_unate", "fall", "share 0.750", "error -1.500 ps", "transition",
                                   "point 2", "(+0.250, -0.500, +0.750, -0.125)", "slew 0.35 ns", "load 0.0021 pF",
                                   "interior"})
        EXPECT_NE(fall.find(part), std::string::npos) << part << " not in: " << fall;
    EXPECT_NE(lines[1].find("rise"), std::string::npos) << lines[1];
    EXPECT_NE(lines[1].find("share 0.300"), std::string::npos) << lines[1];
}

// ============================================================================
// deck spans
// ============================================================================

namespace {

bool holds(const std::vector<double>& axis, double value) {
    return std::find(axis.begin(), axis.end(), value) != axis.end();
}

bool span_holds(const UnseenSpan& span, const GatePosition& position) {
    return holds(span.slews_ns, position.slew_ns) && holds(span.loads_pf, position.load_pf);
}

std::vector<UnseenSpan> spans_of_kind(const std::vector<UnseenSpan>& spans, const std::string& kind) {
    std::vector<UnseenSpan> result;
    std::copy_if(spans.begin(), spans.end(), std::back_inserter(result),
                 [&](const UnseenSpan& span) { return span.kind == kind; });
    return result;
}

const std::vector<int> eight_points{0, 1, 2, 3, 4, 5, 6, 7};

}  // namespace

TEST(FitUnseen, SpanKindsInDeckOrder) {
    const auto spans = unseen_spans(sub_grid, edge_positions(sub_grid, written_index),
                                    interior_positions(sub_grid, written_index), 8);
    ASSERT_EQ(spans.size(), 11u);
    EXPECT_EQ(spans[0].kind, "unseen_edge_slews");
    EXPECT_EQ(spans[1].kind, "unseen_edge_loads");
    EXPECT_EQ(spans[2].kind, "unseen_last");
    for (std::size_t i = 3; i < spans.size(); ++i)
        EXPECT_EQ(spans[i].kind, "unseen_interior") << i;
    for (const UnseenSpan& span : spans) {
        EXPECT_TRUE(std::is_sorted(span.slews_ns.begin(), span.slews_ns.end())) << span.kind;
        EXPECT_TRUE(std::is_sorted(span.loads_pf.begin(), span.loads_pf.end())) << span.kind;
    }
}

TEST(FitUnseen, EdgeSpansCoverEdgePositions) {
    std::vector<GatePosition> edges = edge_positions(sub_grid, written_index);
    const auto spans = unseen_spans(sub_grid, edges, interior_positions(sub_grid, written_index), 8);
    edges.pop_back();
    ASSERT_EQ(edges.size(), 24u);

    const UnseenSpan& at_slews = spans[0];
    const UnseenSpan& at_loads = spans[1];
    EXPECT_EQ(at_slews.slews_ns, (std::vector<double>{0.01, 1.5}));
    EXPECT_EQ(at_slews.loads_pf.size(), 6u);
    EXPECT_EQ(at_loads.slews_ns.size(), 6u);
    EXPECT_EQ(at_loads.loads_pf, (std::vector<double>{0.0005, 0.11}));
    EXPECT_EQ(at_slews.points, eight_points);
    EXPECT_EQ(at_loads.points, eight_points);

    // every edge position in exactly one of the two products
    for (const GatePosition& position : edges)
        EXPECT_EQ(span_holds(at_slews, position) + span_holds(at_loads, position), 1)
            << position.slew_ns << " " << position.load_pf;

    // and every product member is an edge position
    for (const UnseenSpan* span : {&at_slews, &at_loads})
        for (double slew : span->slews_ns)
            for (double load : span->loads_pf)
                EXPECT_TRUE(std::any_of(edges.begin(), edges.end(),
                                        [&](const GatePosition& p) { return p.slew_ns == slew && p.load_pf == load; }))
                    << span->kind << " " << slew << " " << load;
}

TEST(FitUnseen, LastSpanHoldsLastPosition) {
    const std::vector<GatePosition> edges = edge_positions(sub_grid, written_index);
    const auto last = spans_of_kind(unseen_spans(sub_grid, edges, interior_positions(sub_grid, written_index), 8),
                                    "unseen_last");
    ASSERT_EQ(last.size(), 1u);
    EXPECT_EQ(last[0].slews_ns, std::vector<double>{edges.back().slew_ns});
    EXPECT_EQ(last[0].loads_pf, std::vector<double>{edges.back().load_pf});
    EXPECT_EQ(last[0].points, eight_points);
}

TEST(FitUnseen, InteriorBlocksCoverEveryCellOnce) {
    const std::vector<GatePosition> interior = interior_positions(sub_grid, written_index);
    ASSERT_EQ(interior.size(), 36u);
    const auto blocks =
        spans_of_kind(unseen_spans(sub_grid, edge_positions(sub_grid, written_index), interior, 8), "unseen_interior");
    ASSERT_EQ(blocks.size(), 8u);

    // one factor point per block, each point in one block
    std::vector<int> uses(8, 0);
    std::size_t cells = 0;
    for (const UnseenSpan& block : blocks) {
        ASSERT_EQ(block.points.size(), 1u);
        ASSERT_GE(block.points[0], 0);
        ASSERT_LT(block.points[0], 8);
        ++uses[static_cast<std::size_t>(block.points[0])];
        cells += block.slews_ns.size() * block.loads_pf.size();
    }
    for (int count : uses)
        EXPECT_EQ(count, 1);
    EXPECT_EQ(cells, 36u);

    for (const GatePosition& position : interior)
        EXPECT_EQ(std::count_if(blocks.begin(), blocks.end(),
                                [&](const UnseenSpan& block) { return span_holds(block, position); }),
                  1)
            << position.slew_ns << " " << position.load_pf;
}

TEST(FitUnseen, SmallSubGridGetsBlockPerCell) {
    // 3 x 2 sub-grid: two cells, so two blocks
    const Grid small{{0.1, 0.3, 0.7}, {0.002, 0.010}};
    const std::vector<GatePosition> edges = edge_positions(small, small);
    const std::vector<GatePosition> interior = interior_positions(small, small);
    ASSERT_EQ(edges.size(), 7u);
    ASSERT_EQ(interior.size(), 2u);

    const auto spans = unseen_spans(small, edges, interior, 8);
    ASSERT_EQ(spans.size(), 5u);
    EXPECT_EQ(spans[0].slews_ns, (std::vector<double>{0.1, 0.7}));
    EXPECT_EQ(spans[0].loads_pf.size(), 1u);
    EXPECT_EQ(spans[1].slews_ns.size(), 2u);
    EXPECT_EQ(spans[1].loads_pf, (std::vector<double>{0.002, 0.010}));
    for (std::size_t i = 0; i < 2; ++i) {
        const UnseenSpan& block = spans[3 + i];
        EXPECT_EQ(block.kind, "unseen_interior");
        EXPECT_EQ(block.points, std::vector<int>{static_cast<int>(i)});
        EXPECT_EQ(block.slews_ns, std::vector<double>{interior[i].slew_ns});
        EXPECT_EQ(block.loads_pf, std::vector<double>{interior[i].load_pf});
    }
}

TEST(FitUnseen, FewerPointsThanBlocksTakeTurns) {
    const auto spans = unseen_spans(sub_grid, edge_positions(sub_grid, written_index),
                                    interior_positions(sub_grid, written_index), 3);
    EXPECT_EQ(spans[0].points, (std::vector<int>{0, 1, 2}));
    EXPECT_EQ(spans[2].points, (std::vector<int>{0, 1, 2}));
    const auto blocks = spans_of_kind(spans, "unseen_interior");
    ASSERT_EQ(blocks.size(), 8u);
    const std::vector<int> turns{0, 1, 2, 0, 1, 2, 0, 1};
    for (std::size_t i = 0; i < blocks.size(); ++i)
        EXPECT_EQ(blocks[i].points, std::vector<int>{turns[i]}) << i;
}

TEST(FitUnseen, SpansIgnorePositionOrder) {
    const std::vector<GatePosition> edges = edge_positions(sub_grid, written_index);
    const std::vector<GatePosition> interior = interior_positions(sub_grid, written_index);
    const auto forward = unseen_spans(sub_grid, edges, interior, 8);
    const auto backward = unseen_spans(sub_grid, std::vector<GatePosition>(edges.rbegin(), edges.rend()),
                                       std::vector<GatePosition>(interior.rbegin(), interior.rend()), 8);
    ASSERT_EQ(forward.size(), backward.size());
    for (std::size_t i = 0; i < forward.size(); ++i) {
        EXPECT_EQ(forward[i].kind, backward[i].kind) << i;
        EXPECT_EQ(forward[i].points, backward[i].points) << i;
        EXPECT_EQ(forward[i].slews_ns, backward[i].slews_ns) << i;
        EXPECT_EQ(forward[i].loads_pf, backward[i].loads_pf) << i;
    }
}

TEST(FitUnseen, SpansRejectEdgesThatAreNoProducts) {
    const std::vector<GatePosition> edges = edge_positions(sub_grid, written_index);
    const std::vector<GatePosition> interior = interior_positions(sub_grid, written_index);

    std::vector<GatePosition> missing = edges;
    missing.erase(missing.begin());
    expect_throw_with([&] { unseen_spans(sub_grid, missing, interior, 8); }, "do not form two products");

    std::vector<GatePosition> doubled = edges;
    doubled.insert(doubled.begin(), edges.front());
    expect_throw_with([&] { unseen_spans(sub_grid, doubled, interior, 8); }, "do not form two products");

    // one load at the smallest slew that the largest slew lacks
    std::vector<GatePosition> moved = edges;
    moved.front().load_pf *= 1.01;
    expect_throw_with([&] { unseen_spans(sub_grid, moved, interior, 8); }, "do not form two products");

    std::vector<GatePosition> off_edge = edges;
    off_edge.front() = {interior.front().slew_ns, interior.front().load_pf, "edge"};
    expect_throw_with([&] { unseen_spans(sub_grid, off_edge, interior, 8); }, "off the sub-grid's edges");
}

TEST(FitUnseen, SpansRejectInteriorThatIsNoProduct) {
    const std::vector<GatePosition> edges = edge_positions(sub_grid, written_index);
    const std::vector<GatePosition> interior = interior_positions(sub_grid, written_index);

    std::vector<GatePosition> missing = interior;
    missing.pop_back();
    expect_throw_with([&] { unseen_spans(sub_grid, edges, missing, 8); }, "do not form a product");

    std::vector<GatePosition> moved = interior;
    moved[7].load_pf *= 1.01;
    expect_throw_with([&] { unseen_spans(sub_grid, edges, moved, 8); }, "do not form a product");
}

TEST(FitUnseen, SpansNeedExactlyOneLastPosition) {
    const std::vector<GatePosition> edges = edge_positions(sub_grid, written_index);
    const std::vector<GatePosition> interior = interior_positions(sub_grid, written_index);

    std::vector<GatePosition> none = edges;
    none.pop_back();
    expect_throw_with([&] { unseen_spans(sub_grid, none, interior, 8); }, "exactly one last-interval position");

    std::vector<GatePosition> two = edges;
    two.push_back(edges.back());
    expect_throw_with([&] { unseen_spans(sub_grid, two, interior, 8); }, "exactly one last-interval position");
}

TEST(FitUnseen, SpansRejectBadPointCountOrGrid) {
    const std::vector<GatePosition> edges = edge_positions(sub_grid, written_index);
    const std::vector<GatePosition> interior = interior_positions(sub_grid, written_index);
    EXPECT_THROW(unseen_spans(sub_grid, edges, interior, 0), std::invalid_argument);
    EXPECT_THROW(unseen_spans(sub_grid, edges, interior, -1), std::invalid_argument);
    EXPECT_NO_THROW(unseen_spans(sub_grid, edges, interior, 1));

    const Grid garbled{{0.01, std::nan(""), 1.5}, sub_grid.loads_pf};
    EXPECT_THROW(unseen_spans(garbled, edges, interior, 8), std::invalid_argument);
    EXPECT_THROW(unseen_spans(Grid{}, edges, interior, 8), std::invalid_argument);
}
