// ============================================================================
// time_step.hpp : flow step against a 0.25 ps reference step
// ============================================================================
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "common/units.hpp"
#include "spice/arc_deck.hpp"

namespace approxeffort {

// share of the bound that the time step may use
constexpr double time_step_share = 0.10;

// maximum step of the reference runs
constexpr double reference_step_s = 0.25e-12;

// reference steps that one deck may hold, a few minutes of the largest cells
constexpr double reference_deck_steps = 1.0e6;

// Consecutive slews grouped so that each group's passes over the loads take
// at most max_steps steps of step_s; a slew over the limit stands alone.
std::vector<std::vector<double>> slew_groups(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                                             const Conditions& conditions, double step_s = reference_step_s,
                                             double max_steps = reference_deck_steps);

// factor points of the study
enum class StepPoint { nominal, x1, x2 };
const char* point_name(StepPoint point);

// rise delay, rise transition, fall delay, fall transition, in seconds
using StepFigures = std::array<double, 4>;
const char* figure_name(std::size_t figure);

// One bench position with the figures of both steps at each point.
struct StepCase {
    std::string cell, group, state;
    double slew_ns = 0.0;
    double load_pf = 0.0;
    std::map<StepPoint, StepFigures> flow, reference;
};

struct StepWorst {
    double share = 0.0;
    std::string cell, group, state, figure, point;
    double slew_ns = 0.0;
    double load_pf = 0.0;
    std::string where() const;
};

struct StepSlew {
    double slew_ns = 0.0;
    StepWorst single, shift;
};

struct StepStudy {
    std::vector<StepSlew> per_slew;  // ascending slew
    StepWorst single, shift;
    int cases = 0;
};

// |flow - reference| over the bound at the reference
double single_share(double flow_s, double reference_s, const AccuracyBound& bound = {});

// difference of the two shifts from nominal, over the bound at the reference at x
double shift_share(double flow_x_s, double flow_nominal_s, double reference_x_s, double reference_nominal_s,
                   const AccuracyBound& bound = {});

// Worst single share over every figure at the three points, and worst shift
// share at x1 and x2, per slew and over all. A missing point or a figure that
// is not finite throws with the position.
StepStudy study_time_step(const std::vector<StepCase>& cases, const AccuracyBound& bound = {});

}  // namespace approxeffort
