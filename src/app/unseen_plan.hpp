// ============================================================================
// unseen_plan.hpp : unseen-point plan, decks and comparisons
// ============================================================================
#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "app/flow.hpp"
#include "doe/designs.hpp"
#include "check/unseen.hpp"

namespace approxeffort {

// Latin-hypercube points of the gate: count, seed and the least coded distance
// from any design or shift-check point.
constexpr int unseen_count = 8;
constexpr std::uint64_t unseen_seed = 20260702;
constexpr double unseen_distance = 0.1;

struct UnseenGroup {
    std::vector<int> states;
    std::vector<GatePosition> edges, interior;
    std::vector<UnseenSpan> spans;
    std::vector<std::pair<GatePosition, std::vector<int>>> places;   // position and the points compared there
};

struct UnseenPlan {
    std::string design;
    std::vector<Coded> points;
    std::vector<UnseenGroup> groups;
};

// The gate's plan from a cell's model file: points away from the model's
// design and the axial points, positions from each group's sub-grid and
// written index, and the group's design states.
UnseenPlan plan_unseen(const nlohmann::json& model);

using UnseenDecks = DeckSet;

UnseenDecks write_unseen_decks(const Workspace& ws, const std::string& cell, const Recognition& recognition,
                               const Subcircuit& sub, const FactorTable& factors, const UnseenPlan& plan);

// direct runs of every group's states, read once for any number of models
std::vector<std::vector<RunValues>> unseen_runs(const Workspace& ws, const std::string& cell,
                                                const Recognition& recognition, const Subcircuit& sub,
                                                const FactorTable& factors, const UnseenPlan& plan,
                                                const UnseenDecks& decks);

struct UnseenEvaluation {
    std::vector<GateSample> samples;
    GateVerdict verdict;
};

// The model's surrogate against the direct runs at every place of the plan.
UnseenEvaluation evaluate_unseen(const Recognition& recognition, const UnseenPlan& plan,
                                 const std::vector<std::vector<RunValues>>& runs, const nlohmann::json& model);

}  // namespace approxeffort
