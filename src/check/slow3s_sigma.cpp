// ============================================================================
// slow3s_sigma.cpp : 3 sigma from direct axial runs, and its entries
// ============================================================================
#include "check/slow3s_sigma.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace approxeffort {

namespace {

bool on_axis(const std::vector<double>& axis, double value) {
    for (double point : axis)
        if (std::fabs(point - value) <= 1e-9 * std::fmax(std::fabs(point), std::fabs(value))) return true;
    return false;
}

bool is_node(const Grid& index, const Grid& sub_grid, std::size_t i, std::size_t j) {
    return on_axis(sub_grid.slews_ns, index.slews_ns[i]) && on_axis(sub_grid.loads_pf, index.loads_pf[j]);
}

}  // namespace

SigmaFigure sigma_from_axial(const AxialRuns& runs) {
    if (!std::isfinite(runs.nominal_ns)) throw std::runtime_error("sigma check: nominal run is no number");
    SigmaFigure figure;
    double squares = 0;
    for (std::size_t k = 0; k < 4; ++k) {
        if (!std::isfinite(runs.plus_ns[k]) || !std::isfinite(runs.minus_ns[k]))
            throw std::runtime_error("sigma check: axial run of x" + std::to_string(k + 1) + " is no number");
        figure.half_differences_ns[k] = (runs.plus_ns[k] - runs.minus_ns[k]) / 2;
        squares += figure.half_differences_ns[k] * figure.half_differences_ns[k];
    }
    figure.three_sigma_ns = std::sqrt(squares);
    figure.reference_ns = runs.nominal_ns + figure.three_sigma_ns;
    return figure;
}

DirectionFigure slow_point_direction(const SigmaFigure& figure, const std::array<double, 4>& recorded) {
    double length = 0, dot = 0;
    for (std::size_t k = 0; k < 4; ++k) {
        if (!std::isfinite(recorded[k]) || !std::isfinite(figure.half_differences_ns[k]))
            throw std::runtime_error("direction check: a point or half difference is no number");
        length += recorded[k] * recorded[k];
        dot += recorded[k] * figure.half_differences_ns[k];
    }
    if (!(std::fabs(std::sqrt(length) - 1.0) <= 2e-4))
        throw std::runtime_error("direction check: the recorded point is no unit vector");
    DirectionFigure direction;
    direction.judged = figure.three_sigma_ns >= direction_floor_ns;
    direction.cosine = figure.three_sigma_ns > 0 ? dot / figure.three_sigma_ns : 0.0;
    if (direction.judged) direction.share = (1.0 - direction.cosine) / (1.0 - direction_limit);
    return direction;
}

SigmaEntries sigma_entries(const Grid& index, const Grid& sub_grid) {
    validate_grid(index);
    validate_grid(sub_grid);
    const double middle_slew = (index.slews_ns.size() - 1) / 2.0;
    const double middle_load = (index.loads_pf.size() - 1) / 2.0;

    // nearest off-node entry to the target in index steps, in the given rows
    auto nearest = [&](std::size_t first_slew, std::size_t last_slew, double slew_target) {
        std::pair<std::size_t, std::size_t> best{0, 0};
        double best_distance = std::numeric_limits<double>::infinity();
        for (std::size_t i = first_slew; i <= last_slew; ++i)
            for (std::size_t j = 0; j < index.loads_pf.size(); ++j) {
                if (is_node(index, sub_grid, i, j)) continue;
                const double distance = std::hypot(i - slew_target, j - middle_load);
                if (distance < best_distance) {
                    best_distance = distance;
                    best = {i, j};
                }
            }
        return std::make_pair(best, std::isfinite(best_distance));
    };
    const std::size_t last = index.slews_ns.size() - 1;
    const auto middle = nearest(0, last, middle_slew);
    if (!middle.second) throw std::runtime_error("sigma check: every entry of the written index is a sub-grid node");

    // the largest slew with an entry off the nodes
    SigmaEntries entries;
    entries.middle = middle.first;
    for (std::size_t row = last + 1; row-- > 0;) {
        const auto found = nearest(row, row, static_cast<double>(row));
        if (found.second) {
            entries.slowest_slew = found.first;
            break;
        }
    }
    return entries;
}

}  // namespace approxeffort
