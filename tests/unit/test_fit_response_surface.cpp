// ============================================================================
// test_fit_response_surface.cpp : tests of response surfaces and figure summaries
// ============================================================================
#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <optional>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include <Eigen/Dense>
#include <gtest/gtest.h>

#include "fit/response_surface.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

// ============================================================================
// designs built here
// ============================================================================

std::vector<Coded> cube(double level) {
    std::vector<Coded> points;
    for (int corner = 0; corner < 16; ++corner) {
        Coded x;
        for (int k = 0; k < 4; ++k)
            x[static_cast<std::size_t>(k)] = (corner >> k) & 1 ? level : -level;
        points.push_back(x);
    }
    return points;
}

std::vector<Coded> axial(double distance) {
    std::vector<Coded> points;
    for (std::size_t k = 0; k < 4; ++k)
        for (double sign : {1.0, -1.0}) {
            Coded x{0, 0, 0, 0};
            x[k] = sign * distance;
            points.push_back(x);
        }
    return points;
}

// cube, then axial points, then the centres
std::vector<Coded> composite(double cube_level, double axial_distance, int centres) {
    std::vector<Coded> points = cube(cube_level);
    for (const Coded& x : axial(axial_distance))
        points.push_back(x);
    for (int i = 0; i < centres; ++i)
        points.push_back({0, 0, 0, 0});
    return points;
}

// ============================================================================
// responses
// ============================================================================

// full quadratic with 15 distinct coefficients, written out term by term
double known_quadratic(const Coded& x) {
    const double x1 = x[0], x2 = x[1], x3 = x[2], x4 = x[3];
    return 7.25 + 1.5 * x1 - 2.25 * x2 + 0.75 * x3 + 3.5 * x4 + 0.4 * x1 * x2 - 0.6 * x1 * x3 + 0.8 * x1 * x4 -
           1.1 * x2 * x3 + 1.3 * x2 * x4 - 0.35 * x3 * x4 + 0.45 * x1 * x1 - 0.55 * x2 * x2 + 0.65 * x3 * x3 -
           0.95 * x4 * x4;
}

const std::vector<double> known_coefficients = {7.25, 1.5,  -2.25, 0.75, 3.5,  0.4,  -0.6, 0.8,
                                                -1.1, 1.3,  -0.35, 0.45, -0.55, 0.65, -0.95};

// A cubic part leaves residuals under every model fitted here.
double rough(const Coded& x) {
    return known_quadratic(x) + 0.3 * x[0] * x[0] * x[0] - 0.2 * x[1] * x[2] * x[3] + 0.1 * x[3] * x[3] * x[3];
}

std::vector<double> values_of(const std::vector<Coded>& points, double (*response)(const Coded&)) {
    std::vector<double> values;
    for (const Coded& x : points)
        values.push_back(response(x));
    return values;
}

bool names_term(const std::string& message, const std::string& name) {
    return message.find("'" + name + "'") != std::string::npos;
}

void expect_same(const SurfaceFit& left, const SurfaceFit& right) {
    EXPECT_EQ(left.design, right.design);
    EXPECT_EQ(left.terms, right.terms);
    EXPECT_EQ(left.coefficients, right.coefficients);
    EXPECT_EQ(left.figures.runs, right.figures.runs);
    EXPECT_EQ(left.figures.terms, right.figures.terms);
    EXPECT_EQ(left.figures.residual_rms, right.figures.residual_rms);
    EXPECT_EQ(left.figures.r2, right.figures.r2);
    EXPECT_EQ(left.figures.adjusted_r2, right.figures.adjusted_r2);
    EXPECT_EQ(left.figures.r2_press, right.figures.r2_press);
    EXPECT_EQ(left.figures.not_predictable, right.figures.not_predictable);
    EXPECT_EQ(left.figures.f_value, right.figures.f_value);
    EXPECT_EQ(left.figures.f_critical, right.figures.f_critical);
}

// ============================================================================
// small irregular design
// ============================================================================

const std::vector<Coded> small_points = {{-1, -1, -1, -1},   {1, -1, 0.5, 1},     {-1, 1, 1, -0.5},
                                         {1, 1, -1, 0},       {0, 0, 0, 0},        {0.5, -0.5, 1, 1},
                                         {-0.5, 1, -0.5, 1}, {1, 0.5, 0.5, -1}};
const std::vector<double> small_values = {10.2, 14.1, 11.7, 15.3, 12.4, 13.0, 12.2, 14.9};

}  // namespace

// ============================================================================
// fit against the normal equations
// ============================================================================

TEST(FitResponseSurface, LinearFitMatchesNormalEquations) {
    const SurfaceFit fit = fit_surface("small", Terms::linear, small_points, small_values);
    ASSERT_EQ(fit.coefficients.size(), 5u);

    // normal equations with an explicit inverse of X'X
    const Eigen::Index n = 8, q = 5;
    Eigen::MatrixXd X(n, q);
    Eigen::VectorXd y(n);
    for (Eigen::Index i = 0; i < n; ++i) {
        const Coded& x = small_points[static_cast<std::size_t>(i)];
        X.row(i) << 1, x[0], x[1], x[2], x[3];
        y(i) = small_values[static_cast<std::size_t>(i)];
    }
    const Eigen::MatrixXd inverse = (X.transpose() * X).inverse();
    const Eigen::VectorXd beta = inverse * X.transpose() * y;
    const Eigen::VectorXd residual = y - X * beta;
    const double mean = y.mean();
    const double sse = residual.squaredNorm();
    const double sst = (y.array() - mean).square().sum();
    const double ssr = ((X * beta).array() - mean).square().sum();
    double press = 0;
    for (Eigen::Index i = 0; i < n; ++i) {
        const double leverage = (X.row(i) * inverse * X.row(i).transpose()).value();
        press += std::pow(residual(i) / (1 - leverage), 2);
    }

    for (Eigen::Index j = 0; j < q; ++j)
        EXPECT_NEAR(fit.coefficients[static_cast<std::size_t>(j)], beta(j), 1e-12);
    EXPECT_EQ(fit.figures.runs, 8);
    EXPECT_EQ(fit.figures.terms, 5);
    EXPECT_NEAR(fit.figures.residual_rms, std::sqrt(sse / 8), 1e-12);
    EXPECT_NEAR(fit.figures.r2, 1 - sse / sst, 1e-12);
    EXPECT_NEAR(fit.figures.adjusted_r2, 1 - (sse / 3) / (sst / 7), 1e-12);
    ASSERT_TRUE(fit.figures.r2_press.has_value());
    EXPECT_TRUE(fit.figures.not_predictable.empty());
    EXPECT_NEAR(*fit.figures.r2_press, 1 - press / sst, 1e-12);
    EXPECT_NEAR(fit.figures.f_value, (ssr / 4) / (sse / 3), 1e-9);

    // Literals from exact rational arithmetic on the same normal equations,
    // rounded to 15 digits. The leverages run from 0.132 to 0.945.
    const std::vector<double> expected = {12.6602904775485, 1.89736134329322, 0.658238259025429,
                                          0.0232640437134362, -0.0991108891266294};
    for (std::size_t j = 0; j < expected.size(); ++j)
        EXPECT_NEAR(fit.coefficients[j], expected[j], 1e-12);
    EXPECT_NEAR(sse, 0.259702589813118, 1e-12);
    EXPECT_NEAR(sst, 20.635, 1e-12);
    EXPECT_NEAR(press, 1.96673587246919, 1e-12);
    EXPECT_NEAR(fit.figures.residual_rms, 0.180174425839628, 1e-12);
    EXPECT_NEAR(fit.figures.r2, 0.987414461361128, 1e-12);
    EXPECT_NEAR(fit.figures.adjusted_r2, 0.970633743175966, 1e-12);
    EXPECT_NEAR(*fit.figures.r2_press, 0.904689320452184, 1e-12);
    EXPECT_NEAR(fit.figures.f_value, 58.8422051109952, 1e-9);

    // F 0.95 with 4 and 3 degrees of freedom, tabulated as 9.12
    EXPECT_NEAR(fit.figures.f_critical, 9.117, 5e-3);
}

TEST(FitResponseSurface, CriticalFMatchesTable) {
    // q = 5 and n = 25 give F(4, 20), tabulated at 0.95 as 2.866
    const std::vector<Coded> points = composite(1, 1, 1);
    ASSERT_EQ(points.size(), 25u);
    const SurfaceFit fit = fit_surface("on-cube", Terms::linear, points, values_of(points, rough));
    EXPECT_EQ(fit.figures.runs, 25);
    EXPECT_EQ(fit.figures.terms, 5);
    EXPECT_NEAR(fit.figures.f_critical, 2.866, 1e-3);
}

// ============================================================================
// rank and leverage
// ============================================================================

TEST(FitResponseSurface, RankDeficientCubeRefused) {
    // On the two-level cube every square equals the constant column.
    const std::vector<Coded> points = cube(1);
    const std::string message =
        message_of([&] { fit_surface("cube16", Terms::quadratic, points, values_of(points, rough)); });
    ASSERT_FALSE(message.empty());
    EXPECT_NE(message.find("design cube16"), std::string::npos) << message;
    EXPECT_NE(message.find("rank 11"), std::string::npos) << message;
    EXPECT_NE(message.find("15"), std::string::npos) << message;

    int aliased = 0;
    for (const std::string name : {"1", "x1^2", "x2^2", "x3^2", "x4^2"})
        aliased += names_term(message, name) ? 1 : 0;
    EXPECT_EQ(aliased, 4) << message;
    for (const std::string name : {"x1", "x2", "x3", "x4", "x1*x2", "x3*x4"})
        EXPECT_FALSE(names_term(message, name)) << name << " in " << message;
}

TEST(FitResponseSurface, AxialDesignCannotEstimateInteractions) {
    std::vector<Coded> points = axial(1);
    points.push_back({0, 0, 0, 0});
    const std::string message =
        message_of([&] { fit_surface("axial", Terms::interactions, points, values_of(points, rough)); });
    EXPECT_NE(message.find("design axial"), std::string::npos) << message;
    EXPECT_NE(message.find("rank 5"), std::string::npos) << message;
    for (const std::string name : {"x1*x2", "x1*x3", "x1*x4", "x2*x3", "x2*x4", "x3*x4"})
        EXPECT_TRUE(names_term(message, name)) << name << " missing from " << message;
    for (const std::string name : {"1", "x1", "x2", "x3", "x4"})
        EXPECT_FALSE(names_term(message, name)) << name << " in " << message;

    // the linear model is fine on the same points
    EXPECT_NO_THROW(fit_surface("axial", Terms::linear, points, values_of(points, rough)));
}

TEST(FitResponseSurface, SingleCentreOfSphericalDesignsNotPredictable) {
    // circumscribed (alpha 2) and inscribed (cube at 1/2, axial at 1)
    const std::vector<std::tuple<std::string, double, double>> designs = {{"circumscribed", 1.0, 2.0},
                                                                          {"inscribed", 0.5, 1.0}};
    for (const auto& [name, level, distance] : designs) {
        const std::vector<Coded> points = composite(level, distance, 1);
        const SurfaceFit fit = fit_surface(name, Terms::quadratic, points, values_of(points, rough));
        EXPECT_EQ(fit.figures.not_predictable, std::vector<int>{24}) << name;
        EXPECT_FALSE(fit.figures.r2_press.has_value()) << name;
        EXPECT_TRUE(std::isfinite(fit.figures.r2)) << name;
        EXPECT_LT(fit.figures.r2, 1.0) << name;

        // a second centre run brings both centres below leverage 1
        const std::vector<Coded> doubled = composite(level, distance, 2);
        const SurfaceFit repeated = fit_surface(name, Terms::quadratic, doubled, values_of(doubled, rough));
        EXPECT_TRUE(repeated.figures.not_predictable.empty()) << name;
        EXPECT_TRUE(repeated.figures.r2_press.has_value()) << name;
    }
}

// ============================================================================
// exact recovery and evaluation
// ============================================================================

TEST(FitResponseSurface, QuadraticRecoveredOnFaceCentredDesign) {
    const std::vector<Coded> points = composite(1, 1, 1);
    const SurfaceFit fit = fit_surface("on-cube", Terms::quadratic, points, values_of(points, known_quadratic));
    ASSERT_EQ(fit.coefficients.size(), known_coefficients.size());
    for (std::size_t j = 0; j < known_coefficients.size(); ++j)
        EXPECT_NEAR(fit.coefficients[j], known_coefficients[j], 1e-9) << term_names(Terms::quadratic)[j];
    EXPECT_NEAR(fit.figures.r2, 1.0, 1e-12);
    EXPECT_TRUE(fit.figures.r2_press.has_value());

    // off the design in every factor, and on it
    for (const Coded& x : std::vector<Coded>{{0.3, -0.7, 0.45, -0.2}, {-0.9, 0.15, -0.35, 0.8}, {1, -1, 1, -1}})
        EXPECT_NEAR(evaluate(fit, x), known_quadratic(x), 1e-9);
}

TEST(FitResponseSurface, EvaluateRefusesBadInput) {
    const std::vector<Coded> points = composite(1, 1, 1);
    SurfaceFit fit = fit_surface("on-cube", Terms::quadratic, points, values_of(points, known_quadratic));
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_throw_with([&] { evaluate(fit, {0, nan, 0, 0}); }, "not finite");

    fit.coefficients.pop_back();
    expect_throw_with([&] { evaluate(fit, {0, 0, 0, 0}); }, "14 coefficients for 15 terms");
}

// ============================================================================
// refused inputs
// ============================================================================

TEST(FitResponseSurface, SizeMismatchAndNonFiniteRefused) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    std::vector<double> values = small_values;

    values.pop_back();
    expect_throw_with([&] { fit_surface("small", Terms::linear, small_points, values); }, "8 points but 7 values");
    values = small_values;
    values.push_back(1.0);
    expect_throw_with([&] { fit_surface("small", Terms::linear, small_points, values); }, "8 points but 9 values");

    values = small_values;
    values[5] = nan;
    expect_throw_with([&] { fit_surface("small", Terms::linear, small_points, values); },
                      "design small: value at point 5 is not finite");
    values[5] = std::numeric_limits<double>::infinity();
    expect_throw_with([&] { fit_surface("small", Terms::linear, small_points, values); }, "point 5 is not finite");

    std::vector<Coded> points = small_points;
    points[3][2] = nan;
    expect_throw_with([&] { fit_surface("small", Terms::linear, points, small_values); },
                      "design small: point 3 is not finite");

    expect_throw_with([&] { fit_surface("empty", Terms::linear, {}, {}); }, "design empty: no points");
}

TEST(FitResponseSurface, ConstantResponseAndNoResidualRefused) {
    // SST = 0 gives no R^2
    const std::vector<double> flat(small_points.size(), 4.5);
    expect_throw_with([&] { fit_surface("small", Terms::linear, small_points, flat); },
                      "design small: fit response does not vary");

    // five runs for five terms: full rank but nothing left for the residual
    const std::vector<Coded> five(small_points.begin(), small_points.begin() + 5);
    const std::vector<double> five_values(small_values.begin(), small_values.begin() + 5);
    expect_throw_with([&] { fit_surface("five", Terms::linear, five, five_values); },
                      "design five: fit with 5 runs and 5 terms leaves no residual");

    // six runs leave one
    const std::vector<Coded> six(small_points.begin(), small_points.begin() + 6);
    const std::vector<double> six_values(small_values.begin(), small_values.begin() + 6);
    EXPECT_NO_THROW(fit_surface("six", Terms::linear, six, six_values));

    // four runs cannot reach rank 5
    const std::vector<Coded> four(small_points.begin(), small_points.begin() + 4);
    const std::vector<double> four_values(small_values.begin(), small_values.begin() + 4);
    expect_throw_with([&] { fit_surface("four", Terms::linear, four, four_values); }, "design four: rank 4");
}

// ============================================================================
// model file form
// ============================================================================

TEST(FitResponseSurface, JsonRoundTrip) {
    const std::vector<Coded> cube_points = composite(1, 1, 1);
    const std::vector<Coded> sphere_points = composite(1, 2, 1);
    SurfaceFit exact = fit_surface("on-cube", Terms::quadratic, cube_points, values_of(cube_points, known_quadratic));
    exact.figures.f_value = std::numeric_limits<double>::infinity();

    const std::vector<SurfaceFit> fits = {
        fit_surface("small", Terms::linear, small_points, small_values),
        fit_surface("full2", Terms::interactions, cube(1), values_of(cube(1), rough)),
        fit_surface("circumscribed", Terms::quadratic, sphere_points, values_of(sphere_points, rough)), exact};
    for (const SurfaceFit& fit : fits) {
        const nlohmann::json written = surface_to_json(fit);
        const SurfaceFit read = surface_from_json(nlohmann::json::parse(written.dump()));
        expect_same(read, fit);
    }

    const nlohmann::json written = surface_to_json(fits[2]);
    EXPECT_EQ(written["terms"], "quadratic");
    EXPECT_EQ(written["term_names"][14], "x4^2");
    EXPECT_TRUE(written["figures"]["r2_press"].is_null());
    EXPECT_EQ(surface_to_json(exact)["figures"]["f_value"], "inf");
}

TEST(FitResponseSurface, GarbledJsonRefused) {
    const nlohmann::json good = surface_to_json(fit_surface("small", Terms::linear, small_points, small_values));
    EXPECT_NO_THROW(surface_from_json(good));

    nlohmann::json broken = good;
    broken.erase("coefficients");
    expect_throw_with([&] { surface_from_json(broken); }, "lacks key 'coefficients'");

    broken = good;
    broken["coefficients"].push_back(0.5);
    expect_throw_with([&] { surface_from_json(broken); }, "6 coefficients for 5 terms");
    broken = good;
    broken["coefficients"].erase(4);
    expect_throw_with([&] { surface_from_json(broken); }, "4 coefficients for 5 terms");

    broken = good;
    broken["coefficients"][2] = "0.65";
    expect_throw_with([&] { surface_from_json(broken); }, "'x2' is not a number");

    broken = good;
    broken["terms"] = "cubic";
    expect_throw_with([&] { surface_from_json(broken); }, "term set 'cubic'");

    broken = good;
    broken["terms"] = "interactions";
    expect_throw_with([&] { surface_from_json(broken); }, "5 term names for the 11 interactions terms");

    broken = good;
    broken["term_names"][3] = "x4";
    expect_throw_with([&] { surface_from_json(broken); }, "expected 'x3'");

    broken = good;
    broken["figures"].erase("f_critical");
    expect_throw_with([&] { surface_from_json(broken); }, "lacks key 'f_critical'");

    broken = good;
    broken["figures"]["f_value"] = nullptr;
    expect_throw_with([&] { surface_from_json(broken); }, "'f_value' is not a number");

    broken = good;
    broken["figures"]["r2_press"] = nullptr;
    expect_throw_with([&] { surface_from_json(broken); }, "'r2_press' must be null exactly when");

    broken = good;
    broken["figures"]["runs"] = 8.5;
    expect_throw_with([&] { surface_from_json(broken); }, "'runs' is not an integer");

    broken = good;
    broken["figures"]["not_predictable"] = nlohmann::json::array({8});
    expect_throw_with([&] { surface_from_json(broken); }, "not a run index");

    expect_throw_with([&] { surface_from_json(nlohmann::json::array()); }, "surface is not an object");
}

// ============================================================================
// worst figures over many fits
// ============================================================================

namespace {

FitFigures figures_of(double rms, double r2, double adjusted, std::optional<double> press, double f) {
    FitFigures figures;
    figures.runs = 25;
    figures.terms = 15;
    figures.residual_rms = rms;
    figures.r2 = r2;
    figures.adjusted_r2 = adjusted;
    figures.r2_press = press;
    if (!press)
        figures.not_predictable = {0};
    figures.f_value = f;
    figures.f_critical = 2.978;
    return figures;
}

}  // namespace

TEST(FitFigureSummary, WorstOfEachFigureInEitherOrder) {
    // each fit is worst in some figures, so no single fit can stand for the summary
    const FitFigures first = figures_of(2.0, 0.97, 0.96, 0.90, 40);
    const FitFigures second = figures_of(1.5, 0.95, 0.97, 0.93, 30);

    for (const auto& list : {std::vector<FitFigures>{first, second}, std::vector<FitFigures>{second, first}}) {
        const FigureSummary summary = summarise(list);
        EXPECT_EQ(summary.fits, 2);
        EXPECT_EQ(summary.worst_residual_rms, 2.0);
        EXPECT_EQ(summary.worst_r2, 0.95);
        EXPECT_EQ(summary.worst_adjusted_r2, 0.96);
        ASSERT_TRUE(summary.worst_r2_press.has_value());
        EXPECT_EQ(*summary.worst_r2_press, 0.90);
        EXPECT_EQ(summary.press_undefined, 0);
        EXPECT_EQ(summary.worst_f, 30);
        EXPECT_EQ(summary.f_below_critical, 0);
    }

    // single fit
    const FigureSummary alone = summarise({second});
    EXPECT_EQ(alone.fits, 1);
    EXPECT_EQ(alone.worst_residual_rms, 1.5);
    EXPECT_EQ(alone.worst_f, 30);
}

TEST(FitFigureSummary, PressUndefinedCounted) {
    const FitFigures defined = figures_of(1.0, 0.99, 0.98, 0.95, 50);
    const FitFigures undefined = figures_of(1.0, 0.99, 0.98, std::nullopt, 50);

    for (const auto& list :
         {std::vector<FitFigures>{defined, undefined, undefined}, std::vector<FitFigures>{undefined, defined, undefined}}) {
        const FigureSummary summary = summarise(list);
        EXPECT_EQ(summary.press_undefined, 2);
        ASSERT_TRUE(summary.worst_r2_press.has_value());
        EXPECT_EQ(*summary.worst_r2_press, 0.95);
    }

    const FigureSummary none = summarise({undefined, undefined});
    EXPECT_EQ(none.press_undefined, 2);
    EXPECT_FALSE(none.worst_r2_press.has_value());
}

TEST(FitFigureSummary, FBelowCriticalCounted) {
    const double critical = 2.978;
    const FitFigures below = figures_of(1.0, 0.9, 0.8, 0.7, critical * (1 - 1e-9));
    const FitFigures above = figures_of(1.0, 0.9, 0.8, 0.7, critical * (1 + 1e-9));
    const FitFigures exact = figures_of(1.0, 0.9, 0.8, 0.7, std::numeric_limits<double>::infinity());

    EXPECT_EQ(summarise({below}).f_below_critical, 1);
    EXPECT_EQ(summarise({above}).f_below_critical, 0);
    EXPECT_EQ(summarise({exact}).f_below_critical, 0);
    EXPECT_EQ(summarise({exact}).worst_f, std::numeric_limits<double>::infinity());

    for (const auto& list : {std::vector<FitFigures>{above, below, exact}, std::vector<FitFigures>{exact, below, above}}) {
        const FigureSummary summary = summarise(list);
        EXPECT_EQ(summary.f_below_critical, 1);
        EXPECT_EQ(summary.worst_f, critical * (1 - 1e-9));
    }
}

TEST(FitFigureSummary, EmptyOrNanRefused) {
    expect_throw_with([] { summarise({}); }, "at least one fit");

    const double nan = std::numeric_limits<double>::quiet_NaN();
    const FitFigures good = figures_of(1.0, 0.99, 0.98, 0.95, 50);
    FitFigures bad = good;
    bad.r2 = nan;
    expect_throw_with([&] { summarise({good, bad}); }, "fit 1 has a figure that is NaN");
    bad = good;
    bad.f_value = nan;
    expect_throw_with([&] { summarise({bad, good}); }, "fit 0 has a figure that is NaN");
    bad = good;
    bad.r2_press = nan;
    expect_throw_with([&] { summarise({good, bad}); }, "fit 1");
}
