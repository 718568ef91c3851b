// ============================================================================
// transient_report.cpp : transient counts of one cell for its report
// ============================================================================
#include "app/transient_report.hpp"

#include "app/flow.hpp"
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

}  // namespace approxeffort
