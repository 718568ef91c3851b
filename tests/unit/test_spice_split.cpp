// ============================================================================
// test_spice_split.cpp : splitting a step's blocks into decks
// ============================================================================
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <array>
#include <cstddef>
#include <string>
#include <tuple>
#include <vector>

#include "spice/arc_deck.hpp"

using namespace approxeffort;

namespace {

using Decks = std::vector<std::vector<DeckPart>>;

// one pass: its block, the point's first coordinate, slew and load
using Pass = std::tuple<std::size_t, double, double, double>;

// A block whose points, slews and loads all differ from those of another
// block: point k is coded (first + k, 0, 0, 0), slew i is first + i ns and
// load j is first + j pF.
ArcBench block(double first, std::size_t points, std::size_t slews, std::size_t loads) {
    ArcBench bench;
    bench.cell = "sky130_fd_sc_hd__inv_1";
    bench.label = "a->y";
    bench.related_pin = "A";
    bench.output = "Y";
    for (std::size_t k = 0; k < points; ++k) bench.points.push_back(FactorPoint{{first + k, 0, 0, 0}});
    for (std::size_t i = 0; i < slews; ++i) bench.slews_ns.push_back(first + i);
    for (std::size_t j = 0; j < loads; ++j) bench.loads_pf.push_back(first + j);
    return bench;
}

std::vector<Pass> passes_of(const std::vector<ArcBench>& blocks) {
    std::vector<Pass> passes;
    for (std::size_t b = 0; b < blocks.size(); ++b)
        for (const FactorPoint& point : blocks[b].points)
            for (double slew : blocks[b].slews_ns)
                for (double load : blocks[b].loads_pf) passes.push_back({b, point.coded[0], slew, load});
    return passes;
}

std::vector<Pass> passes_of(const Decks& decks) {
    std::vector<Pass> passes;
    for (const auto& deck : decks)
        for (const DeckPart& part : deck)
            for (const Pass& pass : passes_of(std::vector<ArcBench>{part.bench}))
                passes.push_back({part.block, std::get<1>(pass), std::get<2>(pass), std::get<3>(pass)});
    return passes;
}

std::size_t deck_passes(const std::vector<DeckPart>& deck) {
    std::size_t total = 0;
    for (const DeckPart& part : deck) total += pass_count(part.bench);
    return total;
}

std::vector<double> firsts(const std::vector<FactorPoint>& points) {
    std::vector<double> values;
    for (const FactorPoint& point : points) values.push_back(point.coded[0]);
    return values;
}

// Every pass of the input once and in order, and no deck over the limit.
void expect_whole(const std::vector<ArcBench>& blocks, const Decks& decks, std::size_t max_passes) {
    EXPECT_EQ(passes_of(decks), passes_of(blocks));
    for (std::size_t d = 0; d < decks.size(); ++d) {
        EXPECT_FALSE(decks[d].empty()) << "deck " << d;
        EXPECT_LE(deck_passes(decks[d]), max_passes) << "deck " << d;
    }
}

}  // namespace

// ============================================================================
// pass limit
// ============================================================================

TEST(SpiceSplit, PassCountOfABench) {
    EXPECT_EQ(pass_count(block(1, 7, 11, 13)), 1001u);
    EXPECT_EQ(pass_count(block(1, 0, 11, 13)), 0u);
    EXPECT_EQ(deck_pass_limit, 1000u);
}

TEST(SpiceSplit, StepAtTheLimitStaysOneDeck) {
    const std::vector<ArcBench> blocks = {block(1, 10, 10, 5), block(20, 5, 10, 10)};
    const Decks decks = split_deck(blocks, deck_pass_limit);
    ASSERT_EQ(decks.size(), 1u);
    ASSERT_EQ(decks[0].size(), 2u);
    EXPECT_EQ(deck_passes(decks[0]), 1000u);
    EXPECT_EQ(decks[0][0].block, 0u);
    EXPECT_EQ(decks[0][1].block, 1u);
    EXPECT_EQ(firsts(decks[0][0].bench.points), firsts(blocks[0].points));
    EXPECT_EQ(decks[0][1].bench.slews_ns, blocks[1].slews_ns);
    expect_whole(blocks, decks, deck_pass_limit);
}

TEST(SpiceSplit, OnePassPastTheLimitMakesTwoDecks) {
    const std::vector<ArcBench> blocks = {block(1, 10, 10, 5), block(20, 5, 10, 10), block(40, 1, 1, 1)};
    const Decks decks = split_deck(blocks, deck_pass_limit);
    ASSERT_EQ(decks.size(), 2u);
    EXPECT_EQ(deck_passes(decks[0]), 1000u);
    ASSERT_EQ(decks[1].size(), 1u);
    EXPECT_EQ(decks[1][0].block, 2u);
    EXPECT_EQ(deck_passes(decks[1]), 1u);
    expect_whole(blocks, decks, deck_pass_limit);
}

TEST(SpiceSplit, OneBlockOnePassPastTheLimit) {
    // 143 passes a point: six whole points, ten slews of the seventh, then its last slew
    const std::vector<ArcBench> blocks = {block(1, 7, 11, 13)};
    const Decks decks = split_deck(blocks, deck_pass_limit);
    ASSERT_EQ(decks.size(), 2u);
    ASSERT_EQ(decks[0].size(), 2u);
    EXPECT_EQ(firsts(decks[0][0].bench.points), (std::vector<double>{1, 2, 3, 4, 5, 6}));
    EXPECT_EQ(decks[0][0].bench.slews_ns.size(), 11u);
    EXPECT_EQ(firsts(decks[0][1].bench.points), std::vector<double>{7});
    EXPECT_EQ(decks[0][1].bench.slews_ns, (std::vector<double>{1, 2, 3, 4, 5, 6, 7, 8, 9, 10}));
    EXPECT_EQ(deck_passes(decks[0]), 988u);
    ASSERT_EQ(decks[1].size(), 1u);
    EXPECT_EQ(firsts(decks[1][0].bench.points), std::vector<double>{7});
    EXPECT_EQ(decks[1][0].bench.slews_ns, std::vector<double>{11});
    EXPECT_EQ(deck_passes(decks[1]), 13u);
    expect_whole(blocks, decks, deck_pass_limit);

    const std::vector<ArcBench> at_limit = {block(1, 8, 5, 25)};
    EXPECT_EQ(split_deck(at_limit, deck_pass_limit).size(), 1u);
}

// ============================================================================
// where a block is cut
// ============================================================================

TEST(SpiceSplit, BlockCutBetweenWholePoints) {
    // six passes a point, two points a deck
    const std::vector<ArcBench> blocks = {block(1, 5, 2, 3)};
    const Decks decks = split_deck(blocks, 12);
    ASSERT_EQ(decks.size(), 3u);
    const std::vector<std::vector<double>> points = {{1, 2}, {3, 4}, {5}};
    for (std::size_t d = 0; d < decks.size(); ++d) {
        ASSERT_EQ(decks[d].size(), 1u) << "deck " << d;
        const DeckPart& part = decks[d][0];
        EXPECT_EQ(part.block, 0u);
        EXPECT_EQ(firsts(part.bench.points), points[d]) << "deck " << d;
        EXPECT_EQ(part.bench.slews_ns, blocks[0].slews_ns);
        EXPECT_EQ(part.bench.loads_pf, blocks[0].loads_pf);
    }
    expect_whole(blocks, decks, 12);

    // With one pass less a deck fills up with the slews of the next point.
    const Decks filled = split_deck(blocks, 11);
    ASSERT_EQ(filled.size(), 4u);
    std::vector<std::size_t> sizes;
    for (const auto& deck : filled) sizes.push_back(deck_passes(deck));
    EXPECT_EQ(sizes, (std::vector<std::size_t>{9, 9, 9, 3}));
    ASSERT_EQ(filled[0].size(), 2u);
    EXPECT_EQ(firsts(filled[0][0].bench.points), std::vector<double>{1});
    EXPECT_EQ(filled[0][0].bench.slews_ns, blocks[0].slews_ns);
    EXPECT_EQ(firsts(filled[0][1].bench.points), std::vector<double>{2});
    EXPECT_EQ(filled[0][1].bench.slews_ns, std::vector<double>{1});
    expect_whole(blocks, filled, 11);
}

TEST(SpiceSplit, PointCutBetweenWholeSlews) {
    // twelve passes a point, three slews fit in a deck of nine
    const std::vector<ArcBench> blocks = {block(1, 2, 4, 3)};
    const Decks decks = split_deck(blocks, 9);
    ASSERT_EQ(decks.size(), 3u);
    ASSERT_EQ(decks[0].size(), 1u);
    EXPECT_EQ(firsts(decks[0][0].bench.points), std::vector<double>{1});
    EXPECT_EQ(decks[0][0].bench.slews_ns, (std::vector<double>{1, 2, 3}));
    ASSERT_EQ(decks[1].size(), 2u);
    EXPECT_EQ(firsts(decks[1][0].bench.points), std::vector<double>{1});
    EXPECT_EQ(decks[1][0].bench.slews_ns, std::vector<double>{4});
    EXPECT_EQ(firsts(decks[1][1].bench.points), std::vector<double>{2});
    EXPECT_EQ(decks[1][1].bench.slews_ns, (std::vector<double>{1, 2}));
    ASSERT_EQ(decks[2].size(), 1u);
    EXPECT_EQ(decks[2][0].bench.slews_ns, (std::vector<double>{3, 4}));
    for (const auto& deck : decks)
        for (const DeckPart& part : deck) {
            EXPECT_EQ(part.bench.loads_pf, blocks[0].loads_pf);
            EXPECT_EQ(part.block, 0u);
        }
    expect_whole(blocks, decks, 9);
}

TEST(SpiceSplit, DeckAsLargeAsTheLoadsTakesOneSlew) {
    const std::vector<ArcBench> blocks = {block(1, 2, 3, 4)};
    const Decks decks = split_deck(blocks, 4);
    ASSERT_EQ(decks.size(), 6u);
    for (const auto& deck : decks) {
        ASSERT_EQ(deck.size(), 1u);
        EXPECT_EQ(deck[0].bench.points.size(), 1u);
        EXPECT_EQ(deck[0].bench.slews_ns.size(), 1u);
        EXPECT_EQ(deck[0].bench.loads_pf, blocks[0].loads_pf);
    }
    expect_whole(blocks, decks, 4);
}

// ============================================================================
// block order and bench settings
// ============================================================================

TEST(SpiceSplit, BlockOrderAndIndexKept) {
    // blocks of 6, 20 and 3 passes in decks of 10
    std::vector<ArcBench> blocks = {block(1, 3, 1, 2), block(10, 2, 5, 2), block(30, 1, 3, 1)};
    blocks[1].fixed_settle_scale = 3.0;
    blocks[1].max_step_s = 0.25e-12;
    blocks[2].positive = true;
    const Decks decks = split_deck(blocks, 10);
    std::vector<std::size_t> order;
    for (const auto& deck : decks)
        for (const DeckPart& part : deck) {
            order.push_back(part.block);
            const ArcBench& source = blocks[part.block];
            EXPECT_DOUBLE_EQ(part.bench.fixed_settle_scale, source.fixed_settle_scale);
            EXPECT_EQ(part.bench.max_step_s, source.max_step_s);
            EXPECT_EQ(part.bench.positive, source.positive);
            EXPECT_EQ(part.bench.label, source.label);
        }
    ASSERT_FALSE(order.empty());
    EXPECT_EQ(order.front(), 0u);
    EXPECT_EQ(order.back(), 2u);
    for (std::size_t k = 1; k < order.size(); ++k) EXPECT_LE(order[k - 1], order[k]);
    expect_whole(blocks, decks, 10);

    // the same blocks in the other order keep theirs
    const std::vector<ArcBench> reversed = {blocks[2], blocks[1], blocks[0]};
    const Decks other = split_deck(reversed, 10);
    EXPECT_EQ(other.front().front().block, 0u);
    EXPECT_DOUBLE_EQ(other.front().front().bench.points[0].coded[0], 30.0);
    EXPECT_EQ(other.back().back().block, 2u);
    expect_whole(reversed, other, 10);
}

TEST(SpiceSplit, WindowEdgesKeptInEveryPart) {
    std::vector<ArcBench> blocks = {block(1, 3, 2, 2), block(10, 3, 2, 2)};
    EdgeTimes edges;
    edges.first_end_ns.grid = {{0.1, 1.0}, {0.01, 0.02}};
    blocks[1].edges = edges;
    const Decks decks = split_deck(blocks, 5);
    for (const auto& deck : decks)
        for (const DeckPart& part : deck) EXPECT_EQ(part.bench.edges.has_value(), part.block == 1);
    expect_whole(blocks, decks, 5);
}

TEST(SpiceSplit, NoBlocksGiveNoDecks) {
    EXPECT_TRUE(split_deck({}, deck_pass_limit).empty());
}

// ============================================================================
// refusals
// ============================================================================

TEST(SpiceSplit, ZeroMaxPassesThrows) {
    expect_throw_with([] { split_deck({block(1, 1, 1, 1)}, 0); }, "at least one pass");
}

TEST(SpiceSplit, MoreLoadsThanADeckHoldsThrows) {
    expect_throw_with([] { split_deck({block(1, 1, 1, 5)}, 4); }, "more loads");
    expect_throw_with([] { split_deck({block(1, 2, 2, 2), block(10, 1, 1, 5)}, 4); }, "more loads");
    EXPECT_EQ(split_deck({block(1, 1, 1, 5)}, 5).size(), 1u);
}

TEST(SpiceSplit, EmptyBlockThrows) {
    for (const ArcBench& empty : {block(1, 0, 2, 2), block(1, 2, 0, 2), block(1, 2, 2, 0)}) {
        expect_throw_with([&] { split_deck({empty}, 10); }, "has no passes");
        expect_throw_with([&] { split_deck({block(10, 1, 1, 1), empty}, 10); }, "has no passes");
    }
}
