// ============================================================================
// test_fit_logical_effort.cpp : tests of tau, effort lines and fit figures
// ============================================================================
#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "fit/logical_effort.hpp"

using namespace approxeffort;

namespace {

std::vector<LoadPoint> points_ps(Capacitance input, const std::vector<double>& h, const std::vector<double>& delay_ps) {
    std::vector<LoadPoint> points;
    for (std::size_t i = 0; i < h.size(); ++i)
        points.push_back({input * h[i], Time::picoseconds(delay_ps[i])});
    return points;
}

std::string message_of(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::invalid_argument& error) {
        return error.what();
    }
    return "";
}

// worst share of a least-squares line, from the closed-form slope
double line_worst_share(const std::vector<double>& h, const std::vector<double>& delay_ps) {
    const double n = static_cast<double>(h.size());
    double h_mean = 0, y_mean = 0;
    for (std::size_t i = 0; i < h.size(); ++i) {
        h_mean += h[i] / n;
        y_mean += delay_ps[i] / n;
    }
    double sxy = 0, sxx = 0;
    for (std::size_t i = 0; i < h.size(); ++i) {
        sxy += (h[i] - h_mean) * (delay_ps[i] - y_mean);
        sxx += (h[i] - h_mean) * (h[i] - h_mean);
    }
    const double slope = sxy / sxx;
    double worst = 0;
    for (std::size_t i = 0; i < h.size(); ++i) {
        const double error = std::fabs(y_mean + slope * (h[i] - h_mean) - delay_ps[i]);
        worst = std::max(worst, error / std::max(0.05 * delay_ps[i], 2.0));
    }
    return worst;
}

const Capacitance input = Capacitance::femtofarads(2.3);
const Time tau = Time::picoseconds(5.0);

}  // namespace

// ============================================================================
// tau
// ============================================================================

TEST(FitLogicalEffort, UnitsMixWithoutScaleError) {
    EXPECT_DOUBLE_EQ(Capacitance::picofarads(0.0023) / Capacitance::femtofarads(2.3), 1.0);
    EXPECT_DOUBLE_EQ(Capacitance::picofarads(0.023) / Capacitance::femtofarads(2.3), 10.0);
}

TEST(FitLogicalEffort, TauOfExactInverter) {
    // h = 1, 2, 4; mean of rise and fall is 8, 12, 20 ps, slope 4 ps
    const Capacitance inverter = Capacitance::femtofarads(2.0);
    const Time fitted = fit_tau(inverter, points_ps(inverter, {1, 2, 4}, {10, 16, 28}),
                                points_ps(inverter, {1, 2, 4}, {6, 8, 12}));
    EXPECT_NEAR(fitted.in_picoseconds(), 4.0, 1e-12);

    // two loads are the least that define a slope
    const Time two = fit_tau(inverter, points_ps(inverter, {1, 2}, {10, 16}), points_ps(inverter, {1, 2}, {6, 8}));
    EXPECT_NEAR(two.in_picoseconds(), 4.0, 1e-12);
}

TEST(FitLogicalEffort, TauIsLeastSquaresSlope) {
    // mean 8, 13, 20 ps at h = 1, 2, 4: h mean 7/3, y mean 41/3,
    // Shh = 42/9, Shy = (68 + 2 + 95) / 9 = 165/9, slope 165/42 ps
    const Capacitance inverter = Capacitance::femtofarads(2.0);
    const Time fitted = fit_tau(inverter, points_ps(inverter, {1, 2, 4}, {10, 17, 28}),
                                points_ps(inverter, {1, 2, 4}, {6, 9, 12}));
    EXPECT_NEAR(fitted.in_picoseconds(), 165.0 / 42.0, 1e-12);
}

TEST(FitLogicalEffort, TauRejectsBadInput) {
    const Capacitance inverter = Capacitance::femtofarads(2.0);
    const auto rise = points_ps(inverter, {1, 2, 4}, {10, 16, 28});
    const auto fall = points_ps(inverter, {1, 2, 4}, {6, 8, 12});
    EXPECT_THROW(fit_tau(inverter, rise, points_ps(inverter, {1, 2, 5}, {6, 8, 12})), std::invalid_argument);
    EXPECT_THROW(fit_tau(inverter, rise, points_ps(inverter, {1, 2}, {6, 8})), std::invalid_argument);
    EXPECT_THROW(fit_tau(inverter, points_ps(inverter, {1}, {10}), points_ps(inverter, {1}, {6})),
                 std::invalid_argument);
    EXPECT_THROW(fit_tau(Capacitance::femtofarads(0.0), rise, fall), std::invalid_argument);
    EXPECT_THROW(fit_tau(inverter, points_ps(inverter, {1, 2, 4}, {28, 16, 10}),
                         points_ps(inverter, {1, 2, 4}, {12, 8, 6})),
                 std::invalid_argument);
    EXPECT_THROW(fit_tau(inverter, points_ps(inverter, {1, 2, 4}, {10, NAN, 28}), fall), std::invalid_argument);
}

// ============================================================================
// fit figures
// ============================================================================

TEST(FitLogicalEffort, FiguresMatchWorkedExample) {
    // x = 0..4, y = 1, 3, 2, 5, 4: slope 0.8, intercept 1.4
    // residuals -0.4, 0.8, -1.0, 1.2, -0.6: SSE = 3.6; SST = 10; SSR = 6.4
    // leverage 1/5 + (x - 2)^2 / 10 = 0.6, 0.3, 0.2, 0.3, 0.6
    // PRESS = 1 + 64/49 + 1.5625 + 144/49 + 2.25 = 4.8125 + 208/49
    Eigen::MatrixXd X(5, 2);
    X << 1, 0, 1, 1, 1, 2, 1, 3, 1, 4;
    Eigen::VectorXd y(5);
    y << 1, 3, 2, 5, 4;
    const FitFigures figures = fit_figures(X, y);
    EXPECT_EQ(figures.runs, 5);
    EXPECT_EQ(figures.terms, 2);
    EXPECT_NEAR(figures.residual_rms, std::sqrt(3.6 / 5), 1e-9);
    EXPECT_NEAR(figures.r2, 0.64, 1e-9);
    EXPECT_NEAR(figures.adjusted_r2, 1 - (3.6 / 3) / (10.0 / 4), 1e-9);
    ASSERT_TRUE(figures.r2_press.has_value());
    EXPECT_NEAR(*figures.r2_press, 1 - (4.8125 + 208.0 / 49) / 10, 1e-9);
    EXPECT_TRUE(figures.not_predictable.empty());
    EXPECT_NEAR(figures.f_value, 6.4 / 1.2, 1e-9);
    // tabulated 95% point of F(1, 3)
    EXPECT_NEAR(figures.f_critical, 10.128, 1e-3);
}

TEST(FitLogicalEffort, LeverageOneRunIsNotPredictable) {
    // the last column is non-zero only in run 4, which the fit then passes through
    Eigen::MatrixXd X(5, 3);
    X << 1, 0, 0, 1, 1, 0, 1, 2, 0, 1, 3, 0, 1, 0, 1;
    Eigen::VectorXd y(5);
    y << 1, 3, 2, 5, 4;
    const FitFigures figures = fit_figures(X, y);
    EXPECT_FALSE(figures.r2_press.has_value());
    EXPECT_EQ(figures.not_predictable, std::vector<int>{4});
}

TEST(FitLogicalEffort, LeverageToleranceEdge) {
    // With c = (-t, t, 0, 0, 1), 1 - h_44 = 1.6 t^2 / (0.8 + 2 t^2), so t sets how
    // far run 4 is from leverage 1.
    auto figures_at = [](double gap) {
        const double t = std::sqrt(gap * 0.8 / (1.6 - 2 * gap));
        Eigen::MatrixXd X(5, 2);
        X << 1, -t, 1, t, 1, 0, 1, 0, 1, 1;
        Eigen::VectorXd y(5);
        y << 1, 3, 2, 5, 4;
        return fit_figures(X, y);
    };
    const FitFigures outside = figures_at(2e-9);
    EXPECT_TRUE(outside.r2_press.has_value());
    EXPECT_TRUE(outside.not_predictable.empty());

    const FitFigures inside = figures_at(0.5e-9);
    EXPECT_FALSE(inside.r2_press.has_value());
    EXPECT_EQ(inside.not_predictable, std::vector<int>{4});
}

TEST(FitLogicalEffort, RankDeficientDesignThrows) {
    Eigen::MatrixXd X(4, 3);
    X << 1, 2, 4, 1, 3, 6, 1, 4, 8, 1, 5, 10;
    Eigen::VectorXd y(4);
    y << 1, 2, 4, 3;
    const std::string message = message_of([&] { fit_figures(X, y); });
    EXPECT_NE(message.find("rank 2"), std::string::npos) << message;
    EXPECT_NE(message.find("term count 3"), std::string::npos) << message;
}

TEST(FitLogicalEffort, NoResidualFreedomThrows) {
    Eigen::MatrixXd X(2, 2);
    X << 1, 0, 1, 1;
    Eigen::VectorXd y(2);
    y << 1, 3;
    EXPECT_THROW(fit_figures(X, y), std::invalid_argument);
}

TEST(FitLogicalEffort, GarbledDesignThrows) {
    Eigen::MatrixXd X(3, 2);
    X << 1, 0, 1, 1, 1, 2;
    Eigen::VectorXd y(3);
    y << 1, 3, 2;
    EXPECT_THROW(fit_figures(X, Eigen::VectorXd::Ones(2)), std::invalid_argument);
    EXPECT_THROW(fit_figures(X, Eigen::VectorXd::Constant(3, 2.0)), std::invalid_argument);

    Eigen::MatrixXd no_constant(3, 2);
    no_constant << 1, 0, 2, 1, 3, 2;
    EXPECT_THROW(fit_figures(no_constant, y), std::invalid_argument);

    Eigen::VectorXd garbled = y;
    garbled(1) = NAN;
    EXPECT_THROW(fit_figures(X, garbled), std::invalid_argument);
}

// ============================================================================
// effort lines
// ============================================================================

TEST(FitLogicalEffort, StraightDelayGivesSingleLine) {
    // loads in pF against an input in fF
    const std::vector<double> loads_pf = {0.0005, 0.005, 0.02, 0.05, 0.1};
    std::vector<LoadPoint> points;
    for (double load : loads_pf) {
        const double h = Capacitance::picofarads(load) / input;
        points.push_back({Capacitance::picofarads(load), tau * (1.7 * h + 2.4)});
    }
    const EffortFit fit = fit_effort(tau, input, points);
    EXPECT_TRUE(fit.single_line);
    EXPECT_NEAR(fit.g, 1.7, 1e-9);
    EXPECT_NEAR(fit.p, 2.4, 1e-9);
    EXPECT_TRUE(fit.segments.empty());
    EXPECT_LT(fit.worst_share, 1e-9);
    ASSERT_TRUE(fit.figures.has_value());
    EXPECT_LT(fit.figures->residual_rms, 1e-9);
    EXPECT_NEAR(fit.figures->r2, 1.0, 1e-12);
    EXPECT_EQ(fit.figures->runs, 5);
}

TEST(FitLogicalEffort, TwoLoadsGiveLineWithoutFigures) {
    const EffortFit fit = fit_effort(tau, input, points_ps(input, {1, 3}, {20, 40}));
    EXPECT_TRUE(fit.single_line);
    EXPECT_NEAR(fit.g, 2.0, 1e-12);
    EXPECT_NEAR(fit.p, 2.0, 1e-12);
    EXPECT_FALSE(fit.figures.has_value());
}

TEST(FitLogicalEffort, SqrtDelayGivesExactSegments) {
    const std::vector<double> h = {0.2, 2, 8, 20, 40};
    std::vector<double> delay;
    for (double value : h)
        delay.push_back(20 + 30 * std::sqrt(value));
    const auto points = points_ps(input, h, delay);
    const EffortFit fit = fit_effort(tau, input, points);

    EXPECT_FALSE(fit.single_line);
    EXPECT_FALSE(fit.figures.has_value());
    EXPECT_TRUE(std::isnan(fit.g));
    ASSERT_EQ(fit.segments.size(), 4u);
    EXPECT_LT(fit.worst_share, 1e-9);
    for (const LoadPoint& point : points)
        EXPECT_NEAR(evaluate(fit, tau, input, point.load).in_picoseconds(), point.value.in_picoseconds(), 1e-9);

    // first segment: g = (d1 - d0) / (2 - 0.2) with d = delay / 5 ps
    const double g = (delay[1] - delay[0]) / 5 / 1.8;
    EXPECT_NEAR(fit.segments[0].g, g, 1e-12);
    EXPECT_NEAR(fit.segments[0].p, delay[0] / 5 - g * 0.2, 1e-12);

    // off the points in the last segment, a quarter of the way along
    const Time inside = evaluate(fit, tau, input, input * 25.0);
    EXPECT_NEAR(inside.in_picoseconds(), 0.75 * delay[3] + 0.25 * delay[4], 1e-9);
}

TEST(FitLogicalEffort, LoadOutsideFitThrows) {
    const EffortFit fit = fit_effort(tau, input, points_ps(input, {1, 2, 4}, {20, 30, 50}));
    EXPECT_NO_THROW(evaluate(fit, tau, input, input * 4.0));
    EXPECT_THROW(evaluate(fit, tau, input, input * 4.001), std::invalid_argument);
    EXPECT_THROW(evaluate(fit, tau, input, input * 0.999), std::invalid_argument);
}

TEST(FitLogicalEffort, JustPastShareGivesSegments) {
    // A middle bump of d on a line through 50, 70, 90 ps leaves residuals of
    // -d/3, 2d/3, -d/3. The middle one is worst; d sets it to the target share.
    const Time ten = Time::picoseconds(10.0);
    auto bumped = [&](double target) {
        const double k = 0.05 * target;
        const double bump = 70 * k / (2.0 / 3 - k);
        return fit_effort(ten, input, points_ps(input, {1, 2, 3}, {50, 70 + bump, 90}));
    };
    const EffortFit past = bumped(0.151);
    EXPECT_FALSE(past.single_line);
    EXPECT_EQ(past.segments.size(), 2u);

    const EffortFit under = bumped(0.149);
    EXPECT_TRUE(under.single_line);
    EXPECT_NEAR(under.worst_share, 0.149, 1e-9);
    EXPECT_NEAR(under.g, 2.0, 1e-12);
    ASSERT_TRUE(under.figures.has_value());
    EXPECT_EQ(under.figures->runs, 3);
}

TEST(FitLogicalEffort, WorstShareFollowsLargerError) {
    const std::vector<double> h = {1, 2, 3, 4};
    const std::vector<double> first = {51, 70, 90, 110};
    const std::vector<double> last = {50, 70, 90, 111};
    const EffortFit low = fit_effort(Time::picoseconds(10.0), input, points_ps(input, h, first));
    const EffortFit high = fit_effort(Time::picoseconds(10.0), input, points_ps(input, h, last));
    EXPECT_NEAR(low.worst_share, line_worst_share(h, first), 1e-9);
    EXPECT_NEAR(high.worst_share, line_worst_share(h, last), 1e-9);
    // the same residuals weigh more against the smaller delay
    EXPECT_GT(low.worst_share, high.worst_share);
}

TEST(FitLogicalEffort, EffortRejectsBadInput) {
    const auto points = points_ps(input, {1, 2, 4}, {20, 30, 50});
    EXPECT_THROW(fit_effort(Time::picoseconds(0.0), input, points), std::invalid_argument);
    EXPECT_THROW(fit_effort(tau, Capacitance::femtofarads(-1.0), points), std::invalid_argument);
    EXPECT_THROW(fit_effort(tau, input, points_ps(input, {1}, {20})), std::invalid_argument);
    EXPECT_THROW(fit_effort(tau, input, points_ps(input, {2, 1, 4}, {30, 20, 50})), std::invalid_argument);
    EXPECT_THROW(fit_effort(tau, input, points_ps(input, {1, 2, 4}, {20, INFINITY, 50})), std::invalid_argument);
    EXPECT_THROW(fit_effort(tau, input, points, -0.1), std::invalid_argument);
}
