// ============================================================================
// test_check_committed_points.cpp : tests of the recorded slow points reader
// ============================================================================
#include <string>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "check/committed_points.hpp"
#include "test_support.hpp"

using namespace approxeffort;
using nlohmann::json;

namespace {

const std::string digest = "f9e3";
const std::string model = "0a1b";

// a 3 x 4 index of one group with two states; every point differs
json points_file() {
    json tables = json::object();
    const char* names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (int q = 0; q < 4; ++q) {
        json points = json::array(), states = json::array();
        for (int i = 0; i < 3; ++i) {
            json row = json::array(), state_row = json::array();
            for (int j = 0; j < 4; ++j) {
                const double angle = 0.1 * (q + 1) + 0.05 * i + 0.01 * j;
                row.push_back({std::cos(angle), std::sin(angle), 0.0, 0.0});
                state_row.push_back((i + j + q) % 2);
            }
            points.push_back(row);
            states.push_back(state_row);
        }
        tables[names[q]] = {{"points", points}, {"states", states}};
    }
    return {{"cell", "c"},
            {"factor_table_sha256", digest},
            {"model_sha256", model},
            {"groups",
             {{{"related_pin", "A1"},
               {"output", "Y"},
               {"timing_sense", "negative_unate"},
               {"states", {{{"side", {{"A2", true}, {"B1", false}}}}, {{"side", {{"A2", true}, {"B1", true}}}}}},
               {"index", {{"slews_ns", {0.01, 0.1, 1.5}}, {"loads_pf", {0.0005, 0.002, 0.01, 0.07}}}},
               {"tables", tables}}}}};
}

}  // namespace

TEST(CheckCommittedPoints, FirstMiddleAndLastOfEveryTable) {
    const auto groups = read_committed_points(points_file().dump(), "c", digest, model);
    ASSERT_EQ(groups.size(), 1u);
    const CommittedGroup& group = groups[0];
    EXPECT_EQ(group.group.related_pin, "A1");
    EXPECT_EQ(group.group.sense, Sense::negative_unate);
    ASSERT_EQ(group.group.states.size(), 2u);
    EXPECT_TRUE(group.group.states[1].inputs.at("B1"));
    ASSERT_EQ(group.entries.size(), 12u);

    // fall_transition, the last entry: (2, 3), state (2 + 3 + 3) % 2
    const CommittedEntry& last = group.entries.back();
    EXPECT_EQ(last.table, 3);
    EXPECT_EQ(last.slew, 2u);
    EXPECT_EQ(last.load, 3u);
    EXPECT_EQ(last.state, 0);
    EXPECT_NEAR(last.x[0], std::cos(0.4 + 0.1 + 0.03), 1e-12);

    // cell_rise, the middle entry: (1, 2)
    const CommittedEntry& middle = group.entries[1];
    EXPECT_EQ(middle.table, 0);
    EXPECT_EQ(middle.slew, 1u);
    EXPECT_EQ(middle.load, 2u);
    EXPECT_EQ(middle.state, 1);
}

TEST(CheckCommittedPoints, OtherFactorDigestStops) {
    expect_throw_with([] { read_committed_points(points_file().dump(), "c", "f9e4", model); }, "differs from the current f9e4");
}

TEST(CheckCommittedPoints, OtherCellStops) {
    expect_throw_with([] { read_committed_points(points_file().dump(), "d", digest, model); }, "not d");
}

TEST(CheckCommittedPoints, StateOutsideItsGroupStops) {
    json file = points_file();
    file["groups"][0]["tables"]["cell_fall"]["states"][1][2] = 2;
    expect_throw_with([&] { read_committed_points(file.dump(), "c", digest, model); }, "state 2 is no state");
    file["groups"][0]["tables"]["cell_fall"]["states"][1][2] = -1;
    expect_throw_with([&] { read_committed_points(file.dump(), "c", digest, model); }, "state -1 is no state");
}

// a point just inside and just past the rounding of a unit vector
TEST(CheckCommittedPoints, PointOffTheSphereStops) {
    json file = points_file();
    file["groups"][0]["tables"]["rise_transition"]["points"][0][0] = {1.00019, 0.0, 0.0, 0.0};
    EXPECT_NO_THROW(read_committed_points(file.dump(), "c", digest, model));
    file["groups"][0]["tables"]["rise_transition"]["points"][0][0] = {1.00021, 0.0, 0.0, 0.0};
    expect_throw_with([&] { read_committed_points(file.dump(), "c", digest, model); }, "no unit vector");
}

TEST(CheckCommittedPoints, MissingOrGarbledInputStops) {
    json file = points_file();
    file["groups"][0]["tables"].erase("cell_fall");
    EXPECT_THROW(read_committed_points(file.dump(), "c", digest, model), std::runtime_error);
    json short_row = points_file();
    short_row["groups"][0]["tables"]["cell_rise"]["points"][2] = json::array();
    EXPECT_THROW(read_committed_points(short_row.dump(), "c", digest, model), std::runtime_error);
    EXPECT_THROW(read_committed_points("{\"cell\": \"c\", ", "c", digest, model), std::runtime_error);
    json empty = points_file();
    empty["groups"] = json::array();
    expect_throw_with([&] { read_committed_points(empty.dump(), "c", digest, model); }, "no timing group");
}

TEST(CheckCommittedPoints, OtherModelThanItsLibertyStops) {
    expect_throw_with([] { read_committed_points(points_file().dump(), "c", digest, "0a1c"); },
                      "model digest 0a1b differs from 0a1c of its Liberty file");
}

TEST(CheckCommittedPoints, LibertyStatesOneModelDigest) {
    const std::string hex(64, 'e');
    EXPECT_EQ(liberty_model_digest("/* Model file sha256 " + hex + ", as recorded in the points file. */"), hex);
    expect_throw_with([] { liberty_model_digest("/* no digest */"); }, "states 0 model digests");
    expect_throw_with([&] { liberty_model_digest("Model file sha256 " + hex + "\nModel file sha256 " + hex); },
                      "states 2 model digests");
    expect_throw_with([] { liberty_model_digest("Model file sha256 " + std::string(63, 'e') + " "); }, "states 0");
}
