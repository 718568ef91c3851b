// ============================================================================
// test_fit_slow_point.cpp : tests of the slow 3-sigma point of an entry
// ============================================================================
#include <cmath>
#include <functional>
#include <limits>
#include <vector>

#include <gtest/gtest.h>

#include "doe/designs.hpp"
#include "fit/slow_point.hpp"
#include "fit/surrogate.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

using Values = std::vector<std::vector<std::vector<double>>>;
using Formula = std::function<double(const Coded&, double, double)>;

constexpr double tau_ps = 7.5;
constexpr double input_pf = 0.0024;

const Grid sub_grid{{0.01, 0.4, 1.5}, {0.0005, 0.008, 0.05}};
const Grid written{{0.01, 0.1, 0.4, 0.9, 1.5}, {0.0005, 0.003, 0.008, 0.02, 0.05}};

// linear part of each factor and a curvature, all different, in ps
const Coded slope_ps{4.0, 11.0, -1.5, 2.5};

double process_ps(const Coded& x, double slew_ns, double load_pf, double curvature) {
    const double scale = 1 + 2 * slew_ns + 30 * load_pf + 5 * slew_ns * load_pf;
    double linear = 0;
    for (std::size_t k = 0; k < 4; ++k) linear += slope_ps[k] * (1 + 0.3 * k * slew_ns) * x[k];
    return scale * linear + curvature * (x[0] * x[0] + 0.5 * x[1] * x[1] + 0.25 * x[0] * x[1]);
}

// delay bent in the load, so segments carry the surface
Formula bent(double curvature) {
    return [curvature](const Coded& x, double slew_ns, double load_pf) {
        return 20 + 90 * slew_ns + 400 * std::sqrt(load_pf) + process_ps(x, slew_ns, load_pf, curvature);
    };
}

// delay linear in the load, so one line carries g and p
Formula straight(double curvature) {
    return [curvature](const Coded& x, double slew_ns, double load_pf) {
        const double h = load_pf / input_pf;
        const double g = 1.2 + 0.3 * slew_ns + 0.02 * (x[0] - 0.5 * x[1] + 0.3 * x[2]) + 0.001 * curvature * x[0] * x[0];
        const double p = 1.5 + 2.0 * slew_ns + 0.2 * (x[0] + 0.7 * x[1] - 0.1 * x[3]) + 0.01 * curvature * x[1] * x[1];
        return tau_ps * (g * h + p);
    };
}

Table2 nominal_table() {
    Table2 table{written, {}};
    for (double slew : written.slews_ns) {
        std::vector<double> row;
        for (double load : written.loads_pf)
            row.push_back(0.004 + 0.35 * slew + 4.2 * load + 1.3 * slew * load + 0.05 * slew * slew + 20 * load * load);
        table.values.push_back(row);
    }
    return table;
}

TableSurrogate fit_of(const Formula& delay_ps) {
    const Design design = make_design("on-cube");
    Values values;
    for (const Coded& x : design.points) {
        std::vector<std::vector<double>> point;
        for (double slew : sub_grid.slews_ns) {
            std::vector<double> row;
            for (double load : sub_grid.loads_pf) row.push_back(delay_ps(x, slew, load) * 1e-3);
            point.push_back(row);
        }
        values.push_back(point);
    }
    return fit_table_surrogate("cell_fall", nominal_table(), sub_grid, design, values, tau_ps, input_pf);
}

// derivative of the formula at x = 0, ns
Coded formula_gradient(const Formula& delay_ps, double slew_ns, double load_pf) {
    Coded gradient{};
    for (std::size_t k = 0; k < 4; ++k) {
        Coded up{}, down{};
        up[k] = 1e-3;
        down[k] = -1e-3;
        gradient[k] = (delay_ps(up, slew_ns, load_pf) - delay_ps(down, slew_ns, load_pf)) / 2e-3 * 1e-3;
    }
    return gradient;
}

// derivative of the surrogate at x = 0 by central differences, ns
Coded surrogate_gradient(const TableSurrogate& table, double slew_ns, double load_pf) {
    Coded gradient{};
    for (std::size_t k = 0; k < 4; ++k) {
        Coded up{}, down{};
        up[k] = 1e-4;
        down[k] = -1e-4;
        gradient[k] = (table.predict(up, slew_ns, load_pf) - table.predict(down, slew_ns, load_pf)) / 2e-4;
    }
    return gradient;
}

}  // namespace

// ============================================================================
// gradient
// ============================================================================

TEST(FitSlowPoint, NodeGradientIsTheFormulaDerivative) {
    for (const Formula& formula : {bent(0.0), straight(0.0)}) {
        const TableSurrogate table = fit_of(formula);
        for (double slew : sub_grid.slews_ns)
            for (double load : sub_grid.loads_pf) {
                const Coded gradient = table_gradient(table, slew, load);
                const Coded expected = formula_gradient(formula, slew, load);
                for (std::size_t k = 0; k < 4; ++k) EXPECT_NEAR(gradient[k], expected[k], 1e-9) << slew << " " << load;
            }
    }
}

// Off the grid in both axes, in the last interval, and at a written index
// point that is no node; the four node derivatives around each differ.
TEST(FitSlowPoint, OffGridGradientFollowsTheSurrogate) {
    const std::vector<std::pair<double, double>> places{{0.23, 0.0031}, {1.27, 0.041}, {0.9, 0.02}, {0.1, 0.0005}};
    for (const Formula& formula : {bent(3.0), straight(3.0)}) {
        const TableSurrogate table = fit_of(formula);
        for (const auto& [slew, load] : places) {
            const Coded gradient = table_gradient(table, slew, load);
            const Coded expected = surrogate_gradient(table, slew, load);
            for (std::size_t k = 0; k < 4; ++k)
                EXPECT_NEAR(gradient[k], expected[k], 1e-7 * std::fmax(1.0, std::fabs(expected[k]) * 1e3))
                    << slew << " " << load << " x" << k + 1;
        }
    }
}

// ============================================================================
// slow point
// ============================================================================

TEST(FitSlowPoint, LinearResponseGivesNominalPlusThreeSigma) {
    const TableSurrogate table = fit_of(bent(0.0));
    const double slew = 0.4, load = 0.008;
    const SlowPoint point = slow_point(table, slew, load);
    const Coded expected = formula_gradient(bent(0.0), slew, load);
    double length = 0;
    for (double value : expected) length += value * value;
    length = std::sqrt(length);
    EXPECT_NEAR(point.three_sigma_ns, length, 1e-9);
    double norm = 0;
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_NEAR(point.x[k], expected[k] / length, 1e-9);
        norm += point.x[k] * point.x[k];
    }
    EXPECT_NEAR(norm, 1.0, 1e-12);
    EXPECT_NEAR(point.nominal_ns, nominal_table().values[2][2], 1e-12);
    EXPECT_NEAR(point.value_ns - point.nominal_ns, length, 1e-9);
}

// Curvature moves the value away from nominal plus 3 sigma, and the point
// still follows the gradient alone.
TEST(FitSlowPoint, CurvatureAddsToTheLinearFigure) {
    const double slew = 0.4, load = 0.008;
    const SlowPoint flat = slow_point(fit_of(bent(0.0)), slew, load);
    const SlowPoint curved = slow_point(fit_of(bent(6.0)), slew, load);
    for (std::size_t k = 0; k < 4; ++k) EXPECT_NEAR(curved.x[k], flat.x[k], 1e-9);
    const Coded& x = curved.x;
    const double curvature_ns = 6.0 * (x[0] * x[0] + 0.5 * x[1] * x[1] + 0.25 * x[0] * x[1]) * 1e-3;
    EXPECT_NEAR(curved.value_ns - curved.nominal_ns - curved.three_sigma_ns, curvature_ns, 1e-9);
    EXPECT_GT(curvature_ns, 1e-4);
}

// The slowest direction of a rise and of a fall differ, so each table takes
// its own point; here the sign of x3 decides between two surfaces.
TEST(FitSlowPoint, EachTableTakesItsOwnPoint) {
    const Formula mirrored = [](const Coded& x, double slew_ns, double load_pf) {
        const Coded flipped{x[1], x[0], -x[2], x[3]};
        return bent(0.0)(flipped, slew_ns, load_pf);
    };
    const SlowPoint one = slow_point(fit_of(bent(0.0)), 0.4, 0.008);
    const SlowPoint other = slow_point(fit_of(mirrored), 0.4, 0.008);
    EXPECT_NEAR(other.x[0], one.x[1], 1e-9);
    EXPECT_NEAR(other.x[1], one.x[0], 1e-9);
    EXPECT_NEAR(other.x[2], -one.x[2], 1e-9);
    EXPECT_GT(std::fabs(one.x[0] - other.x[0]), 0.1);
}

TEST(FitSlowPoint, ZeroGradientStops) {
    const Formula even = [](const Coded& x, double slew_ns, double load_pf) {
        return bent(0.0)(Coded{0, 0, 0, 0}, slew_ns, load_pf) + 5.0 * (x[0] * x[0] + x[3] * x[3]);
    };
    const TableSurrogate table = fit_of(even);
    expect_throw_with([&] { slow_point(table, 0.4, 0.008); }, "cell_fall at 0.4 ns, 0.008 pF: the gradient at x = 0 is zero");
}

// x1 alone carries a gradient just past and just inside the zero limit at a node.
TEST(FitSlowPoint, GradientJustPastZeroLimit) {
    const Formula even = [](const Coded& x, double slew_ns, double load_pf) {
        return bent(0.0)(Coded{0, 0, 0, 0}, slew_ns, load_pf) + 5.0 * (x[0] * x[0] + x[3] * x[3]);
    };
    TableSurrogate table = fit_of(even);
    auto with_slope = [&](double ps) {
        for (auto& surfaces : table.slews)
            for (auto& end : surfaces.ends_ps) {
                for (std::size_t k = 1; k <= 4; ++k) end.coefficients[k] = 0.0;
                end.coefficients[1] = ps;
            }
        return table;
    };
    const SlowPoint point = slow_point(with_slope(zero_gradient_ns * 1e3 * 1.01), 0.4, 0.008);
    EXPECT_NEAR(point.x[0], 1.0, 1e-12);
    EXPECT_THROW(slow_point(with_slope(zero_gradient_ns * 1e3 * 0.99), 0.4, 0.008), std::runtime_error);
}

TEST(FitSlowPoint, GradientThatIsNoNumberStops) {
    TableSurrogate table = fit_of(bent(0.0));
    table.slews[1].ends_ps[1].coefficients[2] = std::numeric_limits<double>::quiet_NaN();
    expect_throw_with([&] { slow_point(table, 0.4, 0.008); }, "is not finite");
}

TEST(FitSlowPoint, PositionOutsideTheIndexStops) {
    const TableSurrogate table = fit_of(bent(0.0));
    EXPECT_THROW(slow_point(table, 1.5000001, 0.008), std::runtime_error);
    EXPECT_THROW(slow_point(table, 0.4, 0.0004999), std::runtime_error);
    EXPECT_NO_THROW(slow_point(table, 1.5, 0.05));
}

TEST(FitSlowPoint, SurfaceWithWrongCoefficientCountStops) {
    SurfaceFit fit;
    fit.design = "on-cube";
    fit.terms = Terms::quadratic;
    fit.coefficients = {1, 2, 3, 4};
    expect_throw_with([&] { surface_gradient(fit); }, "4 coefficients for 15 terms");
}
