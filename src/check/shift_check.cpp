// ============================================================================
// shift_check.cpp : process shift interpolation check on the sub-grid
// ============================================================================
#include "check/shift_check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <set>
#include <stdexcept>

#include "common/text.hpp"
#include "common/units.hpp"
#include "fit/shift_interpolation.hpp"
#include "spice/sweep_plan.hpp"

namespace approxeffort {

namespace {

std::string number(double value) { return format_number_as("%.6g", value); }

std::string where(const std::string& label, double slew_ns, double load_pf) {
    return label + " at slew " + number(slew_ns) + " ns, load " + number(load_pf) + " pF";
}

std::optional<double> find_node(const std::vector<double>& axis, double value) {
    for (double node : axis)
        if (same_value(node, value))
            return node;
    return std::nullopt;
}

std::optional<double> find_middle(const std::vector<double>& axis, double value) {
    for (std::size_t i = 0; i + 1 < axis.size(); ++i) {
        const double middle = 0.5 * (axis[i] + axis[i + 1]);
        if (same_value(middle, value))
            return middle;
    }
    return std::nullopt;
}

// the middle as the sub-grid computes it, or a throw
ShiftMiddle grid_middle(const Grid& sub_grid, const ShiftSample& sample) {
    const ShiftMiddle& middle = sample.middle;
    const std::optional<double> slew = middle.slew_middle ? find_middle(sub_grid.slews_ns, middle.slew_ns)
                                                          : find_node(sub_grid.slews_ns, middle.slew_ns);
    const std::optional<double> load = middle.slew_middle ? find_node(sub_grid.loads_pf, middle.load_pf)
                                                          : find_middle(sub_grid.loads_pf, middle.load_pf);
    if (!slew || !load)
        throw std::invalid_argument(where(sample.label, middle.slew_ns, middle.load_pf) + " is not the middle of a " +
                                    (middle.slew_middle ? "slew" : "load") + " segment of the sub-grid");
    return {*slew, *load, middle.slew_middle};
}

}  // namespace

std::vector<ShiftMiddle> shift_middles(const Grid& sub_grid) {
    validate_grid(sub_grid);
    const auto& slews = sub_grid.slews_ns;
    const auto& loads = sub_grid.loads_pf;

    std::vector<ShiftMiddle> middles;
    for (std::size_t s = 0; s < slews.size(); ++s) {
        // load segments at a node slew
        for (std::size_t l = 0; l + 1 < loads.size(); ++l)
            middles.push_back({slews[s], 0.5 * (loads[l] + loads[l + 1]), false});
        if (s + 1 == slews.size())
            break;

        // slew segment at every node load
        const double slew = 0.5 * (slews[s] + slews[s + 1]);
        for (double load : loads)
            middles.push_back({slew, load, true});
    }
    return middles;
}

ShiftCheck check_shift(const Grid& sub_grid, const std::vector<ShiftSample>& samples, double share) {
    validate_grid(sub_grid);
    if (!std::isfinite(share) || !(share > 0))
        throw std::invalid_argument("shift share must be a positive share of the bound, got " + number(share));
    if (samples.empty())
        throw std::invalid_argument("shift check has no samples");

    const AccuracyBound bound;
    ShiftCheck check;
    check.share = share;
    std::set<double> added_slews, added_loads;

    for (const ShiftSample& sample : samples) {
        if (sample.node_shift == nullptr)
            throw std::invalid_argument(sample.label + ": no node shift table");
        if (sample.node_shift->grid != sub_grid)
            throw std::invalid_argument(sample.label + ": node shift table is not over the sub-grid");
        sample.node_shift->validate();
        const ShiftMiddle middle = grid_middle(sub_grid, sample);
        if (!std::isfinite(sample.direct_ns) || !std::isfinite(sample.nominal_ns))
            throw std::runtime_error(where(sample.label, middle.slew_ns, middle.load_pf) +
                                     ": direct run is not a number (direct " + number(sample.direct_ns) +
                                     " ns, nominal " + number(sample.nominal_ns) + " ns)");

        const double interpolated = shift_at(*sample.node_shift, middle.slew_ns, middle.load_pf);
        const double direct = sample.direct_ns - sample.nominal_ns;
        const double limit = bound.at(Time::nanoseconds(sample.direct_ns)).in_nanoseconds();
        const double error_share = std::fabs(interpolated - direct) / limit;

        if (check.samples == 0 || error_share > check.worst_share) {
            check.worst_share = error_share;
            check.worst_at = where(sample.label, middle.slew_ns, middle.load_pf);
        }
        ++check.samples;

        if (!(error_share > share))
            continue;
        if (middle.slew_middle)
            added_slews.insert(middle.slew_ns);
        else
            added_loads.insert(middle.load_pf);
    }

    check.added_slews_ns.assign(added_slews.begin(), added_slews.end());
    check.added_loads_pf.assign(added_loads.begin(), added_loads.end());
    return check;
}

ShiftStep next_shift_step(const ShiftCheck& check, const Grid& sub_grid, const Grid& index, int rounds_done,
                          int max_rounds, double threshold) {
    validate_grid(sub_grid);
    validate_grid(index);
    if (!std::isfinite(threshold) || !(threshold > 0))
        throw std::invalid_argument("shift threshold must be a positive share of the bound, got " + number(threshold));
    if (check.samples < 1 || !std::isfinite(check.worst_share) || !(check.worst_share >= 0))
        throw std::invalid_argument("shift check holds no result");
    if (!std::isfinite(check.share) || !(check.share > 0) || check.share > threshold)
        throw std::invalid_argument("shift share " + number(check.share) + " must be positive and within the threshold " +
                                    number(threshold));
    if (rounds_done < 0 || max_rounds < 0 || rounds_done > max_rounds)
        throw std::invalid_argument("shift check round " + std::to_string(rounds_done) + " of at most " +
                                    std::to_string(max_rounds) + " rounds");

    ShiftStep step;
    step.within = !(check.worst_share > threshold);
    const bool asks = !check.added_slews_ns.empty() || !check.added_loads_pf.empty();
    const bool narrow = check.added_slews_ns.size() <= 1 && check.added_loads_pf.size() <= 1;
    const bool allowed = rounds_done < max_rounds && (rounds_done < shift_full_rounds || narrow);
    if (!asks || !allowed) {
        step.settled = true;
        return step;
    }
    step.slews_ns = with_index_points(sub_grid.slews_ns, check.added_slews_ns, index.slews_ns);
    step.loads_pf = with_index_points(sub_grid.loads_pf, check.added_loads_pf, index.loads_pf);
    return step;
}

std::vector<double> with_index_points(const std::vector<double>& axis, const std::vector<double>& middles,
                                      const std::vector<double>& index) {
    std::vector<double> added = middles;
    for (double middle : middles) {
        const auto upper = std::upper_bound(axis.begin(), axis.end(), middle);
        if (upper == axis.begin() || upper == axis.end())
            throw std::runtime_error("added point outside the sub-grid");
        const double low = *(upper - 1), high = *upper;
        for (double point : index)
            if (point > low && point < high && !same_value(point, low) && !same_value(point, high))
                added.push_back(point);
    }
    std::sort(added.begin(), added.end());
    added.erase(std::unique(added.begin(), added.end(), [](double a, double b) { return same_value(a, b); }),
                added.end());
    return added;
}

}  // namespace approxeffort
