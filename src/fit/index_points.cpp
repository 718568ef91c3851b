// ============================================================================
// index_points.cpp : index points for the Liberty interpolation share
// ============================================================================
#include "fit/index_points.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>
#include <string>

#include "common/units.hpp"

namespace approxeffort {

namespace {

void check_share(double share) {
    if (!std::isfinite(share) || !(share > 0))
        throw std::invalid_argument("share of the bound must be a positive number, got " + std::to_string(share));
}

}  // namespace

std::vector<double> refine_axis(const std::vector<double>& index) {
    validate_axis(index, "index");

    std::vector<double> refined;
    for (std::size_t i = 0; i < index.size(); ++i) {
        refined.push_back(index[i]);
        if (i + 1 == index.size())
            break;
        const double middle = 0.5 * (index[i] + index[i + 1]);
        if (!(middle > index[i] && middle < index[i + 1]))
            throw std::invalid_argument("index segment " + std::to_string(i) + " is too short to hold a middle");
        refined.push_back(middle);
    }
    return refined;
}

InterpolationCheck check_interpolation(const Grid& index, const Table2& refined, double share) {
    check_share(share);
    validate_grid(index);
    refined.validate();

    const std::vector<double> slews = refine_axis(index.slews_ns);
    const std::vector<double> loads = refine_axis(index.loads_pf);
    if (refined.grid.slews_ns != slews)
        throw std::invalid_argument("refined table slew axis is not the refined grid of the index (" +
                                    std::to_string(refined.grid.slews_ns.size()) + " points, expected " +
                                    std::to_string(slews.size()) + ")");
    if (refined.grid.loads_pf != loads)
        throw std::invalid_argument("refined table load axis is not the refined grid of the index (" +
                                    std::to_string(refined.grid.loads_pf.size()) + " points, expected " +
                                    std::to_string(loads.size()) + ")");

    // index-point values
    Table2 coarse{index, {}};
    for (std::size_t s = 0; s < slews.size(); s += 2) {
        coarse.values.emplace_back();
        for (std::size_t l = 0; l < loads.size(); l += 2)
            coarse.values.back().push_back(refined.values[s][l]);
    }

    const AccuracyBound bound;
    const auto& value = refined.values;
    InterpolationCheck check{};
    check.points_checked = 0;
    std::set<double> added_slews, added_loads;

    for (std::size_t s = 0; s < slews.size(); ++s)
        for (std::size_t l = 0; l < loads.size(); ++l) {
            const bool slew_middle = s % 2 == 1;
            const bool load_middle = l % 2 == 1;
            if (!slew_middle && !load_middle)
                continue;

            const double limit = bound.at(Time::nanoseconds(value[s][l])).in_nanoseconds();
            const double ratio = std::fabs(coarse.at(slews[s], loads[l]) - value[s][l]) / limit;
            if (check.points_checked == 0 || ratio > check.worst_share) {
                check.worst_share = ratio;
                check.worst_slew_ns = slews[s];
                check.worst_load_pf = loads[l];
            }
            ++check.points_checked;
            if (!(ratio > share))
                continue;

            bool add_slew = slew_middle;
            bool add_load = load_middle;
            if (slew_middle && load_middle) {
                // one-axis errors from the simulated neighbours
                const double slew_ratio = std::fabs(value[s][l] - 0.5 * (value[s - 1][l] + value[s + 1][l])) / limit;
                const double load_ratio = std::fabs(value[s][l] - 0.5 * (value[s][l - 1] + value[s][l + 1])) / limit;
                add_slew = slew_ratio > share || slew_ratio >= load_ratio;
                add_load = load_ratio > share || load_ratio >= slew_ratio;
            }
            if (add_slew)
                added_slews.insert(slews[s]);
            if (add_load)
                added_loads.insert(loads[l]);
        }

    check.added_slews_ns.assign(added_slews.begin(), added_slews.end());
    check.added_loads_pf.assign(added_loads.begin(), added_loads.end());
    return check;
}

Grid merge_points(const Grid& grid, const std::vector<double>& slews, const std::vector<double>& loads) {
    validate_grid(grid);
    for (double point : slews)
        if (!std::isfinite(point))
            throw std::invalid_argument("added slew point is not finite");
    for (double point : loads)
        if (!std::isfinite(point))
            throw std::invalid_argument("added load point is not finite");

    std::set<double> merged_slews(grid.slews_ns.begin(), grid.slews_ns.end());
    std::set<double> merged_loads(grid.loads_pf.begin(), grid.loads_pf.end());
    merged_slews.insert(slews.begin(), slews.end());
    merged_loads.insert(loads.begin(), loads.end());

    Grid merged{{merged_slews.begin(), merged_slews.end()}, {merged_loads.begin(), merged_loads.end()}};
    validate_grid(merged);
    return merged;
}

Refinement refine_index(const Grid& start, int max_rounds, const RefinedSweep& sweep, double share) {
    check_share(share);
    validate_grid(start);
    if (max_rounds < 0)
        throw std::invalid_argument("round limit must not be negative, got " + std::to_string(max_rounds));
    if (!sweep)
        throw std::invalid_argument("index refinement needs a sweep");

    Refinement refinement{start, {}, 0.0, 0.0, false};
    for (int round = 0;; ++round) {
        const std::vector<Table2> tables = sweep(refinement.index);
        if (tables.empty())
            throw std::invalid_argument("sweep returned no tables for round " + std::to_string(round));

        RefinementRound result{0.0, {}, {}, false};
        Grid added{{}, {}};
        for (std::size_t t = 0; t < tables.size(); ++t) {
            const InterpolationCheck check = check_interpolation(refinement.index, tables[t], share);
            if (t == 0 || check.worst_share > result.worst_share)
                result.worst_share = check.worst_share;
            added.slews_ns.insert(added.slews_ns.end(), check.added_slews_ns.begin(), check.added_slews_ns.end());
            added.loads_pf.insert(added.loads_pf.end(), check.added_loads_pf.begin(), check.added_loads_pf.end());
        }

        // union over the tables
        for (auto* points : {&added.slews_ns, &added.loads_pf}) {
            std::sort(points->begin(), points->end());
            points->erase(std::unique(points->begin(), points->end()), points->end());
        }
        result.slews_ns = added.slews_ns;
        result.loads_pf = added.loads_pf;

        if (round == 0)
            refinement.worst_share_before = result.worst_share;
        refinement.worst_share_after = result.worst_share;
        refinement.converged = added.slews_ns.empty() && added.loads_pf.empty();

        result.applied = !refinement.converged && round < max_rounds;
        refinement.rounds.push_back(result);
        if (!result.applied)
            break;
        refinement.index = merge_points(refinement.index, added.slews_ns, added.loads_pf);
    }
    return refinement;
}

}  // namespace approxeffort
