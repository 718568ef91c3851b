// ============================================================================
// sweep_plan.hpp : which slew and load spans still need a deck
// ============================================================================
#pragma once

#include <vector>

namespace approxeffort {

struct DeckSpan {
    std::vector<double> slews_ns, loads_pf;
};

bool same_value(double a, double b);

// Spans that, with the covered ones, fill slews x loads. New slews run over
// every load, the remaining slews over the loads that lack a point.
std::vector<DeckSpan> missing_spans(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                                    const std::vector<DeckSpan>& covered);

// every other index point, with the first and the last
std::vector<double> sub_grid(const std::vector<double>& index);

}  // namespace approxeffort
