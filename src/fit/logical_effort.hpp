// ============================================================================
// logical_effort.hpp : logical-effort lines and least-squares fit figures
// ============================================================================
#pragma once

#include <optional>
#include <vector>

#include <Eigen/Dense>

#include "common/units.hpp"

namespace approxeffort {

struct LoadPoint {
    Capacitance load;
    Time value;
};

// Slope of the mean of rise and fall delay against h = load / input. Both
// lists must hold the same loads in the same order.
Time fit_tau(Capacitance inverter_input, const std::vector<LoadPoint>& rise, const std::vector<LoadPoint>& fall);

// residual_rms is in the unit of y
struct FitFigures {
    int runs, terms;
    double residual_rms, r2, adjusted_r2;
    std::optional<double> r2_press;  // empty when a run has leverage 1
    std::vector<int> not_predictable;
    double f_value, f_critical;
};

// X holds one row per run and must include the constant column.
FitFigures fit_figures(const Eigen::MatrixXd& X, const Eigen::VectorXd& y);

struct Segment {
    Capacitance low, high;
    double g, p;
};

// A single line carries g, p and, with more than 2 loads, the figures of the
// fit of delay in ps against h. Otherwise segments hold one exact line per
// load segment, g and p are NaN and there are no figures.
struct EffortFit {
    bool single_line;
    double g, p;
    std::optional<FitFigures> figures;
    std::vector<Segment> segments;
    double worst_share;  // worst |model - direct| / bound over the points
    Capacitance low, high;
};

EffortFit fit_effort(Time tau, Capacitance input, const std::vector<LoadPoint>& points, double share = 0.15);

// Throws for a load outside the fitted loads.
Time evaluate(const EffortFit& fit, Time tau, Capacitance input, Capacitance load);

}  // namespace approxeffort
