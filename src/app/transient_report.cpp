// ============================================================================
// transient_report.cpp : transient counts of one cell for its report
// ============================================================================
#include "app/transient_report.hpp"

#include "app/flow.hpp"
#include <set>

#include "study/ci_cost.hpp"
#include "study/deck_load.hpp"
#include "study/transient_count.hpp"

namespace approxeffort {

std::vector<std::string> transient_count_report(const Recognition& recognition, const nlohmann::json& sweep,
                                                const nlohmann::json& surface) {
    std::vector<std::size_t> states_per_group;
    std::vector<std::string> group_labels;
    std::vector<std::vector<std::string>> state_labels;
    for (const auto& group : recognition.groups) {
        states_per_group.push_back(group.states.size());
        group_labels.push_back(group_label(group));
        state_labels.emplace_back();
        for (const auto& state : group.states) state_labels.back().push_back(state_label(state));
    }
    return transient_count_lines(count_transients(sweep, surface, states_per_group), group_labels, state_labels);
}

std::vector<std::string> step_load_report(const Workspace& ws, const std::vector<StepRecords>& steps) {
    auto cpu_of = [&](const std::string& hash) { return read_cpu_file(ws.build + "/runs/" + hash + "/cpu.txt").cpu_s(); };
    const auto bench = ws.read_runs(ws.build + "/work/vth.runs");
    if (bench.size() != 1) throw std::runtime_error("the device bench has no single deck to measure the model load");
    const double load_s = cpu_of(bench.front());

    std::vector<StepDecks> table;
    for (const auto& step : steps) {
        StepDecks row;
        row.step = step.step;
        std::set<std::string> seen;
        for (const auto& deck : step.decks) {
            const std::string hash = deck.at("hash").get<std::string>();
            if (!seen.insert(hash).second) continue;
            ++row.decks;
            row.cpu_s += cpu_of(hash);
            for (const auto& block : deck.at("blocks"))
                row.transients += transients_per_pass * static_cast<long>(block.at("points").size() *
                                                                          block.at("slews_ns").size() *
                                                                          block.at("loads_pf").size());
        }
        table.push_back(row);
    }
    return step_load_lines(table, load_s, "the CPU of the device bench deck");
}

}  // namespace approxeffort
