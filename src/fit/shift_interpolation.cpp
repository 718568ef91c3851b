// ============================================================================
// shift_interpolation.cpp : monotone cubic interpolation of the process shift
// ============================================================================
#include "fit/shift_interpolation.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace approxeffort {

namespace {

// Position tolerance on an axis end, relative to the axis span.
constexpr double edge_tolerance = 1e-9;

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

int sign(double value) { return (value > 0) - (value < 0); }

void validate_points(const std::vector<double>& axis, const std::vector<double>& values) {
    validate_axis(axis, "interpolation");
    if (values.size() != axis.size())
        throw std::invalid_argument("interpolation has " + std::to_string(values.size()) + " values for " +
                                    std::to_string(axis.size()) + " axis points");
    for (std::size_t i = 0; i < values.size(); ++i)
        if (!std::isfinite(values[i]))
            throw std::invalid_argument("interpolation value " + std::to_string(i) + " is not finite");
}

void require_inside(const std::vector<double>& axis, double x, const std::string& name, const std::string& unit) {
    if (!std::isfinite(x))
        throw std::invalid_argument(name + " " + number(x) + unit + " is not finite");
    const double slack = edge_tolerance * (axis.back() - axis.front());
    if (x < axis.front() - slack || x > axis.back() + slack)
        throw std::invalid_argument(name + " " + number(x) + unit + " is outside the axis " + number(axis.front()) +
                                    " to " + number(axis.back()) + unit);
}

// Hermite cubic on the validated points, x already inside the axis
double hermite(const std::vector<double>& axis, const std::vector<double>& values, double x) {
    const std::vector<double> slopes = monotone_slopes(axis, values);
    x = std::clamp(x, axis.front(), axis.back());

    const auto upper = std::upper_bound(axis.begin(), axis.end(), x);
    const std::size_t k = std::min(static_cast<std::size_t>(upper - axis.begin()), axis.size() - 1) - 1;
    const double h = axis[k + 1] - axis[k];
    const double t = (x - axis[k]) / h;

    // Hermite basis
    const double t2 = t * t, t3 = t2 * t;
    const double start_value = 2 * t3 - 3 * t2 + 1;
    const double start_tangent = t3 - 2 * t2 + t;
    const double end_value = -2 * t3 + 3 * t2;
    const double end_tangent = t3 - t2;

    return start_value * values[k] + start_tangent * h * slopes[k] + end_value * values[k + 1] +
           end_tangent * h * slopes[k + 1];
}

}  // namespace

std::vector<double> monotone_slopes(const std::vector<double>& axis, const std::vector<double>& values) {
    validate_points(axis, values);
    const std::size_t n = axis.size();

    // widths and secants
    std::vector<double> h(n - 1), d(n - 1);
    for (std::size_t k = 0; k + 1 < n; ++k) {
        h[k] = axis[k + 1] - axis[k];
        d[k] = (values[k + 1] - values[k]) / h[k];
    }

    // interior points
    std::vector<double> slopes(n, 0.0);
    for (std::size_t k = 1; k + 1 < n; ++k) {
        if (sign(d[k - 1]) * sign(d[k]) <= 0)
            continue;
        const double w1 = 2 * h[k] + h[k - 1];
        const double w2 = h[k] + 2 * h[k - 1];
        slopes[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k]);
    }

    // The ends take the end secant rather than the usual three-point slope,
    // which did worse than bilinear in the first and last intervals of the
    // kit's tables.
    slopes[0] = d[0];
    slopes[n - 1] = d[n - 2];
    return slopes;
}

double monotone_cubic(const std::vector<double>& axis, const std::vector<double>& values, double x) {
    validate_points(axis, values);
    require_inside(axis, x, "point", "");
    return hermite(axis, values, x);
}

double shift_at(const Table2& shift, double slew_ns, double load_pf) {
    shift.validate();
    const auto& slews = shift.grid.slews_ns;
    const auto& loads = shift.grid.loads_pf;
    require_inside(slews, slew_ns, "shift slew", " ns");
    require_inside(loads, load_pf, "shift load", " pF");

    // along loads in every slew row, then along slews
    std::vector<double> column(slews.size());
    for (std::size_t s = 0; s < slews.size(); ++s)
        column[s] = hermite(loads, shift.values[s], load_pf);
    return hermite(slews, column, slew_ns);
}

}  // namespace approxeffort
