// ============================================================================
// slow_point.cpp : slow 3-sigma point of one table entry
// ============================================================================
#include "fit/slow_point.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "common/text.hpp"
#include "fit/shift_interpolation.hpp"

namespace approxeffort {

Coded surface_gradient(const SurfaceFit& fit) {
    if (fit.coefficients.size() != static_cast<std::size_t>(term_count(fit.terms)))
        throw std::runtime_error("surface of design " + fit.design + " has " +
                                 std::to_string(fit.coefficients.size()) + " coefficients for " +
                                 std::to_string(term_count(fit.terms)) + " terms");
    // coefficients by name, so that another term order cannot pick a wrong one
    const std::vector<std::string> names = term_names(fit.terms);
    Coded gradient{};
    for (std::size_t k = 0; k < gradient.size(); ++k) {
        const auto found = std::find(names.begin(), names.end(), "x" + std::to_string(k + 1));
        if (found == names.end()) throw std::runtime_error("surface of design " + fit.design + " has no x" + std::to_string(k + 1) + " term");
        gradient[k] = fit.coefficients[static_cast<std::size_t>(found - names.begin())];
    }
    return gradient;
}

Coded table_gradient(const TableSurrogate& table, double slew_ns, double load_pf) {
    const Grid& grid = table.sub_grid;
    Coded gradient{};
    for (std::size_t k = 0; k < gradient.size(); ++k) {
        Table2 derivative;
        derivative.grid = grid;
        derivative.values.assign(grid.slews_ns.size(), std::vector<double>(grid.loads_pf.size(), 0.0));
        for (std::size_t i = 0; i < grid.slews_ns.size(); ++i) {
            const SlewSurfaces& surfaces = table.slews.at(i);
            for (std::size_t j = 0; j < grid.loads_pf.size(); ++j) {
                // node value in ps: tau (g h + p) for a line, the fitted end for segments
                double ps = 0;
                if (surfaces.single_line) {
                    const double h = grid.loads_pf[j] / table.input_pf;
                    ps = table.tau_ps * (surface_gradient(surfaces.g)[k] * h + surface_gradient(surfaces.p)[k]);
                } else {
                    ps = surface_gradient(surfaces.ends_ps.at(j))[k];
                }
                derivative.values[i][j] = ps * 1e-3;
            }
        }
        gradient[k] = shift_at(derivative, slew_ns, load_pf);
    }
    return gradient;
}

SlowPoint slow_point(const TableSurrogate& table, double slew_ns, double load_pf) {
    const std::string place = table.name + " at " + exact_number(slew_ns) + " ns, " + exact_number(load_pf) + " pF";
    SlowPoint point;
    point.nominal_ns = table.predict(Coded{0, 0, 0, 0}, slew_ns, load_pf);
    point.gradient_ns = table_gradient(table, slew_ns, load_pf);

    double squares = 0;
    for (double value : point.gradient_ns) squares += value * value;
    point.three_sigma_ns = std::sqrt(squares);
    if (!std::isfinite(point.three_sigma_ns))
        throw std::runtime_error(place + ": the gradient at x = 0 is not finite, so it gives no slow point");
    if (!(point.three_sigma_ns > zero_gradient_ns))
        throw std::runtime_error(place + ": the gradient at x = 0 is zero (" + exact_number(point.three_sigma_ns) +
                                 " ns long), so it gives no slow point");

    for (std::size_t k = 0; k < point.x.size(); ++k) point.x[k] = point.gradient_ns[k] / point.three_sigma_ns;
    point.value_ns = table.predict(point.x, slew_ns, load_pf);
    return point;
}

}  // namespace approxeffort
