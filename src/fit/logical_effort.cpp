// ============================================================================
// logical_effort.cpp : logical-effort lines and least-squares fit figures
// ============================================================================
#include "fit/logical_effort.hpp"

#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>

#include <boost/math/distributions/fisher_f.hpp>

namespace approxeffort {

namespace {

constexpr double leverage_tolerance = 1e-9;

std::string pf(Capacitance value) {
    std::ostringstream text;
    text << value.in_picofarads() << " pF";
    return text.str();
}

Eigen::ColPivHouseholderQR<Eigen::MatrixXd> decompose(const Eigen::MatrixXd& X) {
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(X);
    if (qr.rank() < X.cols())
        throw std::invalid_argument("least-squares design has rank " + std::to_string(qr.rank()) +
                                    " below its term count " + std::to_string(X.cols()));
    return qr;
}

void check_positive(double value, const std::string& what) {
    if (!std::isfinite(value) || !(value > 0))
        throw std::invalid_argument(what + " must be positive and finite, got " + std::to_string(value));
}

void check_share(double share) { check_positive(share, "share of the bound"); }

// design of a line against h, one row per load
Eigen::MatrixXd line_design(Capacitance input, const std::vector<LoadPoint>& points) {
    Eigen::MatrixXd X(static_cast<Eigen::Index>(points.size()), 2);
    for (std::size_t i = 0; i < points.size(); ++i) {
        X(static_cast<Eigen::Index>(i), 0) = points[i].load / input;
        X(static_cast<Eigen::Index>(i), 1) = 1.0;
    }
    return X;
}

void check_points(const std::vector<LoadPoint>& points, const std::string& name) {
    if (points.size() < 2)
        throw std::invalid_argument(name + " needs at least 2 loads, has " + std::to_string(points.size()));
    for (std::size_t i = 0; i < points.size(); ++i) {
        const double load = points[i].load.in_farads();
        if (!std::isfinite(load) || load < 0)
            throw std::invalid_argument(name + " load " + std::to_string(i) + " is negative or not finite");
        if (!std::isfinite(points[i].value.in_seconds()))
            throw std::invalid_argument(name + " value at load " + std::to_string(i) + " is not finite");
        if (i > 0 && !(points[i].load > points[i - 1].load))
            throw std::invalid_argument(name + " loads are not strictly increasing at load " + std::to_string(i));
    }
}

// worst error over the points as a share of the bound at each point
double worst_share(const EffortFit& fit, Time tau, Capacitance input, const std::vector<LoadPoint>& points) {
    const AccuracyBound bound;
    double worst = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Time error = evaluate(fit, tau, input, points[i].load) - points[i].value;
        const double ratio = std::fabs(error.in_seconds()) / bound.at(points[i].value).in_seconds();
        if (i == 0 || ratio > worst)
            worst = ratio;
    }
    return worst;
}

}  // namespace

Time fit_tau(Capacitance inverter_input, const std::vector<LoadPoint>& rise, const std::vector<LoadPoint>& fall) {
    check_positive(inverter_input.in_farads(), "inverter input capacitance");
    if (rise.size() != fall.size())
        throw std::invalid_argument("tau needs the same loads for rise and fall, got " + std::to_string(rise.size()) +
                                    " and " + std::to_string(fall.size()));
    check_points(rise, "inverter rise delay");
    check_points(fall, "inverter fall delay");
    for (std::size_t i = 0; i < rise.size(); ++i)
        if (!(rise[i].load == fall[i].load))
            throw std::invalid_argument("tau rise and fall loads differ at point " + std::to_string(i) + " (" +
                                        pf(rise[i].load) + " and " + pf(fall[i].load) + ")");

    // mean delay in ps against h
    const Eigen::MatrixXd X = line_design(inverter_input, rise);
    Eigen::VectorXd y(X.rows());
    for (std::size_t i = 0; i < rise.size(); ++i)
        y(static_cast<Eigen::Index>(i)) = 0.5 * (rise[i].value.in_picoseconds() + fall[i].value.in_picoseconds());

    const Eigen::VectorXd coefficients = decompose(X).solve(y);
    if (!(coefficients(0) > 0))
        throw std::invalid_argument("inverter delay does not grow with load (slope " + std::to_string(coefficients(0)) +
                                    " ps), so tau is undefined");
    return Time::picoseconds(coefficients(0));
}

FitFigures fit_figures(const Eigen::MatrixXd& X, const Eigen::VectorXd& y) {
    const Eigen::Index n = X.rows();
    const Eigen::Index q = X.cols();
    if (n == 0 || q == 0)
        throw std::invalid_argument("fit figures need a design with runs and terms");
    if (y.size() != n)
        throw std::invalid_argument("fit figures got " + std::to_string(y.size()) + " responses for " +
                                    std::to_string(n) + " runs");
    if (!X.allFinite() || !y.allFinite())
        throw std::invalid_argument("fit figures got a value that is not finite");

    bool has_constant = false;
    for (Eigen::Index j = 0; j < q && !has_constant; ++j)
        has_constant = X(0, j) != 0 && (X.col(j).array() == X(0, j)).all();
    if (!has_constant)
        throw std::invalid_argument("fit design has no constant column");

    const auto qr = decompose(X);
    if (n <= q)
        throw std::invalid_argument("fit with " + std::to_string(n) + " runs and " + std::to_string(q) +
                                    " terms leaves no residual degrees of freedom");
    if (q < 2)
        throw std::invalid_argument("fit with only the constant term has no F-value");

    const Eigen::VectorXd fitted = X * qr.solve(y);
    const Eigen::VectorXd residual = y - fitted;
    const double mean = y.mean();
    const double sse = residual.squaredNorm();
    const double sst = (y.array() - mean).square().sum();
    const double ssr = (fitted.array() - mean).square().sum();
    if (!(sst > 0))
        throw std::invalid_argument("fit response does not vary, so R^2 is undefined");

    // leverage of each run, x_i' (X'X)^-1 x_i through R of the pivoted QR
    const Eigen::MatrixXd r = qr.matrixR().topLeftCorner(q, q).triangularView<Eigen::Upper>();
    const Eigen::MatrixXd scaled = r.transpose().triangularView<Eigen::Lower>().solve(
        (X * qr.colsPermutation()).transpose());
    const Eigen::VectorXd leverage = scaled.colwise().squaredNorm().transpose();

    FitFigures figures;
    figures.runs = static_cast<int>(n);
    figures.terms = static_cast<int>(q);
    figures.residual_rms = std::sqrt(sse / static_cast<double>(n));
    figures.r2 = 1 - sse / sst;
    figures.adjusted_r2 = 1 - (sse / static_cast<double>(n - q)) / (sst / static_cast<double>(n - 1));

    double press = 0;
    for (Eigen::Index i = 0; i < n; ++i) {
        const double remaining = 1 - leverage(i);
        if (std::fabs(remaining) <= leverage_tolerance) {
            figures.not_predictable.push_back(static_cast<int>(i));
            continue;
        }
        press += std::pow(residual(i) / remaining, 2);
    }
    if (figures.not_predictable.empty())
        figures.r2_press = 1 - press / sst;

    // An exact fit has SSE = 0, which gives an infinite F-value.
    const double mean_square_error = sse / static_cast<double>(n - q);
    figures.f_value = mean_square_error > 0 ? (ssr / static_cast<double>(q - 1)) / mean_square_error
                                            : std::numeric_limits<double>::infinity();
    const boost::math::fisher_f distribution(static_cast<double>(q - 1), static_cast<double>(n - q));
    figures.f_critical = boost::math::quantile(distribution, 0.95);
    return figures;
}

EffortFit fit_effort(Time tau, Capacitance input, const std::vector<LoadPoint>& points, double share) {
    check_positive(tau.in_seconds(), "tau");
    check_positive(input.in_farads(), "input capacitance");
    check_share(share);
    check_points(points, "effort fit");

    const double tau_ps = tau.in_picoseconds();
    const Eigen::MatrixXd X = line_design(input, points);
    Eigen::VectorXd y(X.rows());
    for (std::size_t i = 0; i < points.size(); ++i)
        y(static_cast<Eigen::Index>(i)) = points[i].value.in_picoseconds();

    EffortFit fit;
    fit.low = points.front().load;
    fit.high = points.back().load;

    // single line
    const Eigen::VectorXd coefficients = decompose(X).solve(y);
    fit.single_line = true;
    fit.g = coefficients(0) / tau_ps;
    fit.p = coefficients(1) / tau_ps;

    fit.worst_share = worst_share(fit, tau, input, points);
    if (!(fit.worst_share > share)) {
        if (X.rows() > X.cols())
            fit.figures = fit_figures(X, y);
        return fit;
    }

    // one exact line per load segment
    fit.single_line = false;
    fit.g = std::numeric_limits<double>::quiet_NaN();
    fit.p = std::numeric_limits<double>::quiet_NaN();
    for (std::size_t i = 0; i + 1 < points.size(); ++i) {
        const double h_low = points[i].load / input;
        const double h_high = points[i + 1].load / input;
        const double d_low = points[i].value.in_picoseconds() / tau_ps;
        const double d_high = points[i + 1].value.in_picoseconds() / tau_ps;
        const double g = (d_high - d_low) / (h_high - h_low);
        fit.segments.push_back({points[i].load, points[i + 1].load, g, d_low - g * h_low});
    }
    fit.worst_share = worst_share(fit, tau, input, points);
    return fit;
}

Time evaluate(const EffortFit& fit, Time tau, Capacitance input, Capacitance load) {
    check_positive(tau.in_seconds(), "tau");
    check_positive(input.in_farads(), "input capacitance");
    if (!std::isfinite(load.in_farads()))
        throw std::invalid_argument("load is not finite");
    if (load < fit.low || load > fit.high)
        throw std::invalid_argument("load " + pf(load) + " is outside the fitted loads " + pf(fit.low) + " to " +
                                    pf(fit.high));

    const double h = load / input;
    if (fit.single_line)
        return tau * (fit.g * h + fit.p);

    for (const Segment& segment : fit.segments)
        if (!(load < segment.low) && !(load > segment.high))
            return tau * (segment.g * h + segment.p);
    throw std::invalid_argument("no load segment holds load " + pf(load));
}

}  // namespace approxeffort
