// ============================================================================
// time_step.hpp : flow step against a 0.25 ps reference step
// ============================================================================
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "common/units.hpp"
#include "doe/designs.hpp"
#include "spice/arc_deck.hpp"
#include "spice/results.hpp"

namespace approxeffort {

// share of the bound that the time step may use
constexpr double time_step_share = 0.10;

// maximum step of the reference runs
constexpr double reference_step_s = 0.25e-12;

// The reference keeps its own tolerances, the tightest the study tried, so a
// change of the flow's step control leaves the reference decks as they are.
constexpr const char* reference_options = ".option reltol=1e-6 chgtol=1e-17";

// reference steps that one deck may hold, a few minutes of the largest cells
constexpr double reference_deck_steps = 1.0e6;

// The deck template with its one .option line that sets reltol replaced by
// options; a template with no such line or with more than one throws.
std::string with_step_options(const std::string& deck_template, const std::string& options);

// Consecutive slews grouped so that each group's passes over the loads take
// at most max_steps steps of step_s; a slew over the limit stands alone.
std::vector<std::vector<double>> slew_groups(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                                             const Conditions& conditions, double step_s = reference_step_s,
                                             double max_steps = reference_deck_steps);

// ----------------------------------------------------------------------------
// factor points
// ----------------------------------------------------------------------------
// The axial points are the ones the shift check compares, so only their shift
// shares feed its threshold.

enum class PointKind { nominal, axial, cube, coded_2 };

struct StudyPoint {
    Coded coded;
    PointKind kind;
};

// nominal, x1 = +1, x2 = +1, four cube points, the window check's coded-2 points
const std::vector<StudyPoint>& study_points();

// place in study_points(); a point outside the study throws
std::size_t study_point_index(const Coded& coded);

std::string point_name(const Coded& coded);
const char* kind_name(PointKind kind);

// rise delay, rise transition, fall delay, fall transition, in seconds
using StepFigures = std::array<double, 4>;
const char* figure_name(std::size_t figure);

// ----------------------------------------------------------------------------
// cases and their figures
// ----------------------------------------------------------------------------

// One bench position with the figures of both steps at each point.
struct StepCase {
    std::string cell, group, state;
    double slew_ns = 0.0;
    double load_pf = 0.0;
    std::map<Coded, StepFigures> flow, reference;
};

// One study deck, its passes in order over points, slews and loads.
struct StepDeck {
    std::string hash, cell, group, state;
    bool reference = false;
    std::vector<Coded> points;
    std::vector<double> slews_ns, loads_pf;
};

// Adds the rows of one deck to the case of their bench position, which is
// made when absent. A failed row, a row out of pass order or off the deck's
// passes, a count other than the deck's, a point outside the study or a
// figure given twice throws with the deck.
void add_step_rows(std::vector<StepCase>& cases, const StepDeck& deck, const std::vector<ArcRow>& rows);

// ----------------------------------------------------------------------------
// shares
// ----------------------------------------------------------------------------

struct StepWorst {
    double share = -1.0;  // below 0 while nothing is judged
    std::string cell, group, state, figure, point;
    double slew_ns = 0.0;
    double load_pf = 0.0;
    bool judged() const { return share >= 0.0; }
    std::string where() const;
};

struct StepStudy {
    std::vector<double> slews_ns;  // ascending
    std::vector<StudyPoint> points;
    // [slew][point]; the shift has no figure at nominal
    std::vector<std::vector<StepWorst>> single_table, shift_table;
    std::vector<StepWorst> single_per_slew, shift_per_slew;
    std::vector<StepWorst> single_per_point, shift_per_point;
    StepWorst single;
    // worst shift over the points of one kind
    StepWorst shift_axial, shift_cube, shift_coded_2;
    int cases = 0;
};

// |flow - reference| over the bound at the reference
double single_share(double flow_s, double reference_s, const AccuracyBound& bound = {});

// difference of the two shifts from nominal, over the bound at the reference at x
double shift_share(double flow_x_s, double flow_nominal_s, double reference_x_s, double reference_nominal_s,
                   const AccuracyBound& bound = {});

// Worst single share over every figure at every study point and worst shift
// share from nominal to every other point, per slew and point. Every case must
// hold every study point for both steps and no other; a missing or extra point
// or a figure that is not finite throws with the position.
StepStudy study_time_step(const std::vector<StepCase>& cases, const AccuracyBound& bound = {});

// places in study.points of the points whose worst single share is over limit
std::vector<std::size_t> points_over(const StepStudy& study, double limit = time_step_share);

}  // namespace approxeffort
