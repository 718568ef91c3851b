// ============================================================================
// unseen_plan.cpp : unseen-point plan, decks and comparisons
// ============================================================================
#include "app/unseen_plan.hpp"

#include <algorithm>
#include <stdexcept>

#include "fit/surrogate.hpp"
#include "spice/cache.hpp"
#include "spice/sweep_plan.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

bool on(const std::vector<double>& values, double value) {
    return std::any_of(values.begin(), values.end(), [&](double v) { return same_value(v, value); });
}

}  // namespace

UnseenPlan plan_unseen(const json& model) {
    UnseenPlan plan;
    plan.design = model.at("design").at("name").get<std::string>();

    // factor points away from the design and the shift check
    std::vector<Coded> avoid = model.at("design").at("points").get<std::vector<Coded>>();
    for (const auto& point : make_design("axial").points) avoid.push_back(point);
    plan.points = latin_hypercube(unseen_count, unseen_seed, avoid, unseen_distance);

    // positions and spans
    for (const json& group_json : model.at("groups")) {
        UnseenGroup group;
        const Grid sub_grid = grid_from(group_json.at("sub_grid"));
        const Grid index = grid_from(group_json.at("index"));
        group.states = group_json.at("design_states").get<std::vector<int>>();
        group.edges = edge_positions(sub_grid, index);
        group.interior = interior_positions(sub_grid, index);
        group.spans = unseen_spans(sub_grid, group.edges, group.interior, unseen_count);

        // the edge and last spans run every factor point
        for (const auto& position : group.edges) group.places.push_back({position, group.spans.front().points});
        for (const auto& position : group.interior)
            for (const auto& span : group.spans)
                if (span.kind == "unseen_interior" && on(span.slews_ns, position.slew_ns) &&
                    on(span.loads_pf, position.load_pf))
                    group.places.push_back({position, span.points});
        plan.groups.push_back(group);
    }
    return plan;
}

UnseenDecks write_unseen_decks(const Workspace& ws, const std::string& cell, const Recognition& recognition,
                               const Subcircuit& sub, const FactorTable& factors, const UnseenPlan& plan) {
    if (plan.groups.size() != recognition.groups.size())
        throw std::runtime_error(cell + ": unseen-point plan and recognition differ in their timing groups");
    UnseenDecks decks;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        for (int s : plan.groups[g].states) {
            std::vector<StepBlock> blocks;
            for (const auto& span : plan.groups[g].spans) {
                ArcBench bench = make_bench(cell, group, group.states.at(static_cast<std::size_t>(s)));
                for (int k : span.points) bench.points.push_back({plan.points[static_cast<std::size_t>(k)]});
                bench.slews_ns = span.slews_ns;
                bench.loads_pf = span.loads_pf;
                apply_windows(ws, cell, g, static_cast<std::size_t>(s), bench);
                blocks.push_back({span.kind, bench});
            }
            decks.add(ws, emit_step_decks(ws, sub, factors, g, s, blocks));
        }
    }
    decks.finish();
    return decks;
}

std::vector<std::vector<RunValues>> unseen_runs(const Workspace& ws, const std::string& cell,
                                                const Recognition& recognition, const Subcircuit& sub,
                                                const FactorTable& factors, const UnseenPlan& plan,
                                                const UnseenDecks& decks) {
    if (!decks.missing.empty())
        throw std::runtime_error(cell + ": " + std::to_string(decks.missing.size()) + " unseen-point decks have not run");
    std::vector<std::vector<RunValues>> runs;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g)
        runs.push_back(
            state_runs(ws, sub, cell, recognition.groups[g], g, plan.groups.at(g).states, factors, decks.records));
    return runs;
}

UnseenEvaluation evaluate_unseen(const Recognition& recognition, const UnseenPlan& plan,
                                 const std::vector<std::vector<RunValues>>& runs, const json& model) {
    const json& groups = model.at("groups");
    if (groups.size() != recognition.groups.size() || plan.groups.size() != recognition.groups.size() ||
        runs.size() != recognition.groups.size())
        throw std::runtime_error("model " + model.at("design").at("name").get<std::string>() +
                                 ": model, plan, runs and recognition differ in their timing groups");

    UnseenEvaluation evaluation;
    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        std::vector<TableSurrogate> tables;
        for (const char* name : table_names) tables.push_back(surrogate_from_json(groups.at(g).at("surrogate").at(name)));
        for (const auto& [position, indices] : plan.groups[g].places)
            for (int k : indices) {
                const Coded& x = plan.points[static_cast<std::size_t>(k)];
                const Figures direct = slowest_of(runs[g], x, position.slew_ns, position.load_pf);
                for (int q = 0; q < 4; ++q) {
                    GateSample sample = table_sample(
                        group_label(group), q, x, position,
                        tables[static_cast<std::size_t>(q)].predict(x, position.slew_ns, position.load_pf), direct.of(q));
                    sample.point = k;
                    evaluation.samples.push_back(sample);
                }
            }
    }
    evaluation.verdict = judge_unseen(evaluation.samples);
    return evaluation;
}

}  // namespace approxeffort
