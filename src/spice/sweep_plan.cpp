// ============================================================================
// sweep_plan.cpp : which slew and load spans still need a deck
// ============================================================================
#include "spice/sweep_plan.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace approxeffort {

bool same_value(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fmax(std::fabs(a), std::fabs(b)); }

namespace {

bool contains(const std::vector<double>& axis, double value) {
    return std::any_of(axis.begin(), axis.end(), [value](double x) { return same_value(x, value); });
}

bool covered_point(const std::vector<DeckSpan>& covered, double slew, double load) {
    return std::any_of(covered.begin(), covered.end(), [&](const DeckSpan& span) {
        return contains(span.slews_ns, slew) && contains(span.loads_pf, load);
    });
}

}  // namespace

std::vector<DeckSpan> missing_spans(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                                    const std::vector<DeckSpan>& covered) {
    if (slews_ns.empty() || loads_pf.empty()) throw std::runtime_error("sweep grid is empty");
    DeckSpan fresh, rest;
    std::vector<double> old_slews;
    for (double slew : slews_ns) {
        const bool any = std::any_of(loads_pf.begin(), loads_pf.end(),
                                     [&](double load) { return covered_point(covered, slew, load); });
        (any ? old_slews : fresh.slews_ns).push_back(slew);
    }
    if (!fresh.slews_ns.empty()) fresh.loads_pf = loads_pf;
    for (double load : loads_pf) {
        const bool lacking = std::any_of(old_slews.begin(), old_slews.end(),
                                         [&](double slew) { return !covered_point(covered, slew, load); });
        if (lacking) rest.loads_pf.push_back(load);
    }
    if (!rest.loads_pf.empty()) rest.slews_ns = old_slews;

    std::vector<DeckSpan> spans;
    if (!fresh.slews_ns.empty()) spans.push_back(fresh);
    if (!rest.loads_pf.empty()) spans.push_back(rest);
    std::vector<DeckSpan> all = covered;
    all.insert(all.end(), spans.begin(), spans.end());
    for (double slew : slews_ns)
        for (double load : loads_pf)
            if (!covered_point(all, slew, load))
                throw std::runtime_error("sweep coverage is not a product of slews and loads");
    return spans;
}

std::vector<double> sub_grid(const std::vector<double>& index) {
    if (index.size() < 2) throw std::runtime_error("an index needs two points for a sub-grid");
    std::vector<double> result;
    for (std::size_t i = 0; i < index.size(); i += 2) result.push_back(index[i]);
    if (!same_value(result.back(), index.back())) result.push_back(index.back());
    return result;
}

}  // namespace approxeffort
