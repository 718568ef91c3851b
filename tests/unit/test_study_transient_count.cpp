// ============================================================================
// test_study_transient_count.cpp : tests of the transient counts
// ============================================================================
#include <fstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "study/transient_count.hpp"
#include "test_support.hpp"

using namespace approxeffort;
using nlohmann::json;

namespace {

// group 0 has one state, group 1 two, of which only the second is a design state
const std::vector<std::size_t> states_per_group = {1, 2};

json read_case(const std::string& name) {
    std::ifstream in(std::string(PROJECT_ROOT) + "/tests/cases/fit/" + name);
    if (!in) throw std::runtime_error("missing test case " + name);
    return json::parse(in);
}

json sweep_case() { return read_case("count_sweep.json"); }
json surface_case() { return read_case("count_surface.json"); }

CellCount count_case() { return count_transients(sweep_case(), surface_case(), states_per_group); }

const StateCount& state_of(const CellCount& count, std::size_t group, std::size_t state) {
    for (const auto& entry : count.states)
        if (entry.group == group && entry.state == state) return entry;
    throw std::runtime_error("no such state");
}

const std::vector<std::string> group_labels = {"A->Y negative_unate", "B->Y negative_unate"};
const std::vector<std::vector<std::string>> state_labels = {{"none"}, {"A=0", "A=1"}};

bool holds(const std::vector<std::string>& lines, const std::string& part) {
    for (const auto& line : lines)
        if (line.find(part) != std::string::npos) return true;
    return false;
}

}  // namespace

// ============================================================================
// counts of the recorded case
// ============================================================================

TEST(FitTransientCount, DesignStateOfFirstGroup) {
    const CellCount count = count_case();
    const StateCount& state = state_of(count, 0, 0);
    EXPECT_TRUE(state.design_state);
    EXPECT_EQ(state.slews, 3u);
    EXPECT_EQ(state.loads, 2u);
    EXPECT_EQ(state.sweep, 30);    // 2 x (3x2 + 2x3 + 3x1), the repeated record once
    EXPECT_EQ(state.design, 36);   // 2 x 3 points x 3 x 2
    EXPECT_EQ(state.shift, 28);    // 2 x (2 x 2 x 2 + 2 x 3 x 1)
    EXPECT_EQ(state.surrogate(), 94);
    EXPECT_EQ(state.brute_force, 1200);
}

TEST(FitTransientCount, StateOutsideTheDesignCostsItsSweepOnly) {
    const CellCount count = count_case();
    const StateCount& state = state_of(count, 1, 0);
    EXPECT_FALSE(state.design_state);
    EXPECT_EQ(state.sweep, 30);
    EXPECT_EQ(state.design, 0);
    EXPECT_EQ(state.shift, 0);
    EXPECT_EQ(state.brute_force, 1200);   // the brute force still runs it
}

TEST(FitTransientCount, ShiftNodesCountAsShiftCheck) {
    const CellCount count = count_case();
    const StateCount& state = state_of(count, 1, 1);
    EXPECT_TRUE(state.design_state);
    EXPECT_EQ(state.design, 36);
    EXPECT_EQ(state.shift, 24);
    EXPECT_EQ(state.surrogate(), 90);
}

TEST(FitTransientCount, CellTotalsAndDecks) {
    const CellCount count = count_case();
    EXPECT_EQ(count.sweep(), 90);
    EXPECT_EQ(count.design(), 72);
    EXPECT_EQ(count.shift(), 52);
    EXPECT_EQ(count.surrogate(), 214);
    EXPECT_EQ(count.brute_force(), 3600);
    EXPECT_EQ(count.brute_force_design_states(), 2400);
    EXPECT_EQ(count.sweep_decks, 5u);
    EXPECT_EQ(count.surface_decks, 5u);
}

TEST(FitTransientCount, SamplesScaleTheBruteForceOnly) {
    const CellCount count = count_transients(sweep_case(), surface_case(), states_per_group, 7);
    EXPECT_EQ(count.brute_force(), 2 * 7 * 18);
    EXPECT_EQ(count.surrogate(), 214);
    EXPECT_NE(message_of([&] { count_transients(sweep_case(), surface_case(), states_per_group, 0); }), "");
}

// ============================================================================
// decks of several blocks
// ============================================================================

namespace {

// the surface case with the three decks of group 0, state 0 as one deck, its
// blocks in the given order of the recorded decks
json surface_with_one_deck(const std::vector<std::size_t>& order) {
    json surface = surface_case();
    json merged = surface["decks"][order.front()];
    merged["blocks"] = json::array();
    for (std::size_t d : order) merged["blocks"].push_back(surface["decks"][d]["blocks"][0]);
    json decks = json::array({merged});
    for (std::size_t d = 3; d < surface["decks"].size(); ++d) decks.push_back(surface["decks"][d]);
    surface["decks"] = decks;
    return surface;
}

}  // namespace

TEST(FitTransientCount, MixedDeckCountsEachBlockByItsKind) {
    for (const auto& order : {std::vector<std::size_t>{0, 1, 2}, std::vector<std::size_t>{2, 0, 1}}) {
        const CellCount count = count_transients(sweep_case(), surface_with_one_deck(order), states_per_group);
        const StateCount& state = state_of(count, 0, 0);
        EXPECT_EQ(state.design, 36);
        EXPECT_EQ(state.shift, 28);
        EXPECT_EQ(state.sweep, 30);
        EXPECT_EQ(count.design(), 72);
        EXPECT_EQ(count.shift(), 52);
        EXPECT_EQ(count.surrogate(), 214);
        EXPECT_EQ(count.surface_decks, 3u);
    }
}

TEST(FitTransientCount, DeckCountByKindInBothOrders) {
    const json surface = surface_case();
    json record = surface["decks"][0];
    record["blocks"].push_back(surface["decks"][1]["blocks"][0]);
    const DeckCount design_first = read_deck_count(record, "surface", states_per_group);
    EXPECT_EQ(design_first.kind, "design");
    EXPECT_EQ(design_first.design, 36);
    EXPECT_EQ(design_first.shift, 16);
    EXPECT_EQ(design_first.sweep, 0);
    EXPECT_EQ(design_first.transients, 52);

    std::swap(record["blocks"][0], record["blocks"][1]);
    const DeckCount shift_first = read_deck_count(record, "surface", states_per_group);
    EXPECT_EQ(shift_first.kind, "shift");
    EXPECT_EQ(shift_first.design, 36);
    EXPECT_EQ(shift_first.shift, 16);
    EXPECT_EQ(shift_first.transients, 52);
}

TEST(FitTransientCount, SweepDeckOfTwoBlocks) {
    // the two windowed decks of group 0, state 0 as one deck
    json sweep = sweep_case();
    sweep["decks"][1]["blocks"].push_back(sweep["decks"][2]["blocks"][0]);
    sweep["decks"].erase(2);
    const CellCount count = count_transients(sweep, surface_case(), states_per_group);
    EXPECT_EQ(state_of(count, 0, 0).sweep, 30);
    EXPECT_EQ(count.sweep(), 90);
    EXPECT_EQ(count.sweep_decks, 4u);

    const DeckCount deck = read_deck_count(sweep["decks"][1], "sweep", states_per_group);
    EXPECT_EQ(deck.kind, "sweep");
    EXPECT_EQ(deck.sweep, 18);
    EXPECT_EQ(deck.design + deck.shift, 0);
}

TEST(FitTransientCount, MixedDeckOfAStateOutsideTheDesignThrows) {
    json surface = surface_with_one_deck({1, 0, 2});
    surface["decks"][0]["group"] = 1;
    expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, "no design state");
}

TEST(FitTransientCount, GarbledLaterBlockThrows) {
    json surface = surface_with_one_deck({0, 1, 2});
    surface["decks"][0]["blocks"][2]["loads_pf"] = json::array({0.01, 0.001});
    EXPECT_NE(message_of([&] { count_transients(sweep_case(), surface, states_per_group); }), "");
    json no_kind = surface_with_one_deck({0, 1, 2});
    no_kind["decks"][0]["blocks"][1].erase("kind");
    expect_throw_with([&] { count_transients(sweep_case(), no_kind, states_per_group); }, "kind");
}

// ============================================================================
// ratio
// ============================================================================

TEST(FitTransientCount, Ratio) {
    EXPECT_NEAR(count_ratio(1800, 107), 16.8224, 1e-4);
    EXPECT_DOUBLE_EQ(count_ratio(600, 15), 40.0);
    EXPECT_NE(message_of([] { count_ratio(600, 0); }), "");
    EXPECT_NE(message_of([] { count_ratio(600, -1); }), "");
}

// ============================================================================
// missing and garbled records
// ============================================================================

TEST(FitTransientCount, MissingFieldThrows) {
    for (const char* name : {"hash", "group", "state", "blocks"}) {
        json sweep = sweep_case();
        sweep["decks"][1].erase(name);
        expect_throw_with([&] { count_transients(sweep, surface_case(), states_per_group); }, name);
    }
    for (const char* name : {"points", "slews_ns", "loads_pf"}) {
        json sweep = sweep_case();
        sweep["decks"][1]["blocks"][0].erase(name);
        expect_throw_with([&] { count_transients(sweep, surface_case(), states_per_group); }, name);
    }
    json surface = surface_case();
    surface["decks"][0]["blocks"][0].erase("kind");
    expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, "kind");
}

TEST(FitTransientCount, GarbledRecordThrows) {
    const std::vector<std::pair<std::string, json>> garbled = {
        {"hash", "not-a-hash"},
        {"group", -1},
        {"group", 2},
        {"group", "0"},
        {"state", 1}};
    for (const auto& [name, value] : garbled) {
        json sweep = sweep_case();
        sweep["decks"][1][name] = value;
        EXPECT_NE(message_of([&] { count_transients(sweep, surface_case(), states_per_group); }), "")
            << name << " = " << value.dump();
    }
}

TEST(FitTransientCount, GarbledBlockThrows) {
    const std::vector<std::pair<std::string, json>> garbled = {
        {"points", json::array()},
        {"points", json::array({json::array({0, 0, 0})})},
        {"points", json::array({json::array({0, 0, "x", 0})})},
        {"slews_ns", json::array({0.1, 0.01})},
        {"slews_ns", json::array()},
        {"loads_pf", json::array({0.0, 0.01})},
        {"loads_pf", "0.001"}};
    for (const auto& [name, value] : garbled) {
        json sweep = sweep_case();
        sweep["decks"][1]["blocks"][0][name] = value;
        EXPECT_NE(message_of([&] { count_transients(sweep, surface_case(), states_per_group); }), "")
            << name << " = " << value.dump();
    }
}

TEST(FitTransientCount, DeckWithoutBlocksThrows) {
    for (const json& blocks : {json::array(), json("blocks"), json::object()}) {
        json sweep = sweep_case();
        sweep["decks"][1]["blocks"] = blocks;
        SCOPED_TRACE(blocks.dump());
        expect_throw_with([&] { count_transients(sweep, surface_case(), states_per_group); }, "blocks");
        json surface = surface_case();
        surface["decks"][3]["blocks"] = blocks;
        expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, "blocks");
    }
}

TEST(FitTransientCount, UnknownSurfaceKindThrows) {
    json surface = surface_case();
    surface["decks"][2]["blocks"][0]["kind"] = "unseen_edges";
    expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, "unseen_edges");
}

// The sweep's window kinds and the window check's kinds belong to other stages.
TEST(FitTransientCount, SurfaceBlockOfAnotherStageThrows) {
    for (const char* kind : {"fixed", "edges", "windowed", "sweep"}) {
        json surface = surface_case();
        surface["decks"][0]["blocks"][0]["kind"] = kind;
        expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, kind);
    }
    json number = surface_case();
    number["decks"][0]["blocks"][0]["kind"] = 1;
    expect_throw_with([&] { count_transients(sweep_case(), number, states_per_group); }, "kind");
}

// A later block of another stage is refused like the first.
TEST(FitTransientCount, SecondBlockOfAnotherStageThrows) {
    json surface = surface_case();
    json block = surface["decks"][1]["blocks"][0];
    block["kind"] = "windowed";
    surface["decks"][0]["blocks"].push_back(block);
    expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, "windowed");
}

TEST(FitTransientCount, SurfaceDeckOfAStateOutsideTheDesignThrows) {
    json surface = surface_case();
    surface["decks"][3]["state"] = 0;
    expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, "no design state");
}

TEST(FitTransientCount, RepeatedHashWithOtherContentThrows) {
    json sweep = sweep_case();
    sweep["decks"][5]["blocks"][0]["loads_pf"] = json::array({0.001});
    expect_throw_with([&] { count_transients(sweep, surface_case(), states_per_group); }, "recorded twice");

    json extra = sweep_case();
    extra["decks"][5]["blocks"].push_back(extra["decks"][1]["blocks"][0]);
    expect_throw_with([&] { count_transients(extra, surface_case(), states_per_group); }, "recorded twice");
}

TEST(FitTransientCount, UnsettledOrMismatchedFilesThrow) {
    json sweep = sweep_case();
    sweep["groups"][1]["settled"] = false;
    expect_throw_with([&] { count_transients(sweep, surface_case(), states_per_group); }, "has not settled");

    json surface = surface_case();
    surface["groups"][0].erase("settled");
    expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, "has not settled");

    expect_throw_with([&] { count_transients(sweep_case(), surface_case(), {1, 2, 1}); }, "recognition");

    json no_decks = sweep_case();
    no_decks.erase("decks");
    expect_throw_with([&] { count_transients(no_decks, surface_case(), states_per_group); }, "no list of decks");

    json no_index = sweep_case();
    no_index["groups"][0]["index"]["loads_pf"] = json::array({0.001});
    expect_throw_with([&] { count_transients(no_index, surface_case(), states_per_group); }, "written index");
}

TEST(FitTransientCount, DesignStatesOutsideRecognitionThrow) {
    json surface = surface_case();
    surface["groups"][1]["states"] = json::array({2});
    expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, "design state");
    surface["groups"][1]["states"] = json::array();
    expect_throw_with([&] { count_transients(sweep_case(), surface, states_per_group); }, "no design states");
}

TEST(FitTransientCount, StateWithoutSweepThrows) {
    json sweep = sweep_case();
    sweep["decks"].erase(4);   // the sweep of group 1, state 1
    expect_throw_with([&] { count_transients(sweep, surface_case(), states_per_group); }, "no nominal sweep");
}

// ============================================================================
// report lines
// ============================================================================

TEST(FitTransientCount, ReportLines) {
    const auto lines = transient_count_lines(count_case(), group_labels, state_labels);
    EXPECT_TRUE(holds(lines, "100 samples at every entry"));
    EXPECT_TRUE(holds(lines, "A=1 *"));
    EXPECT_FALSE(holds(lines, "A=0 *"));
    EXPECT_TRUE(holds(lines, "40.0"));    // state outside the design: 1200 / 30
    EXPECT_TRUE(holds(lines, "16.8"));    // cell: 3600 / 214
    EXPECT_TRUE(holds(lines, "runs 2400 transients, 11.2 times"));
    int rows = 0;
    for (const auto& line : lines)
        if (line.find("negative_unate") != std::string::npos) ++rows;
    EXPECT_EQ(rows, 3);
}

TEST(FitTransientCount, ReportWithoutALabelThrows) {
    EXPECT_NE(message_of([] { transient_count_lines(count_case(), group_labels, {{"none"}, {"A=0"}}); }), "");
    EXPECT_NE(message_of([] { transient_count_lines(count_case(), {"A->Y negative_unate"}, state_labels); }), "");
}

// A sweep deck holds only the sweep's own window kinds.
TEST(FitTransientCount, SweepBlockOfAnotherStageThrows) {
    for (const char* kind : {"design", "shift_slew_middles", "windowed", "unseen_interior"}) {
        json sweep = sweep_case();
        json block = sweep["decks"][1]["blocks"][0];
        block["kind"] = kind;
        sweep["decks"][1]["blocks"].push_back(block);
        expect_throw_with([&] { count_transients(sweep, surface_case(), states_per_group); }, kind);
    }
    json no_kind = sweep_case();
    no_kind["decks"][1]["blocks"][0].erase("kind");
    expect_throw_with([&] { count_transients(no_kind, surface_case(), states_per_group); }, "kind");
}
