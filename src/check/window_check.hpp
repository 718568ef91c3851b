// ============================================================================
// window_check.hpp : windowed against fixed-window passes
// ============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

#include "common/units.hpp"

namespace approxeffort {

// ============================================================================
// places
// ============================================================================

// The farthest reach of any design (coded 2): every factor slow, and the
// nfets against the pfets both ways, whose edges can end later still.
const std::vector<std::array<double, 4>>& window_check_points();

// The fixed rule leaves some outputs short of their rail at coded 2 (mux2i_1
// A0 and A1 at 0.01 ns and 0.5 fF are 1.76% off), so the reference settles
// three times as long.
constexpr double window_reference_settle = 3.0;

// the first point and the middle of the last interval of an axis; an axis of
// fewer than two values throws
constexpr std::size_t window_check_places_per_axis = 2;
std::vector<double> window_check_places(const std::vector<double>& axis);

// ============================================================================
// verdict
// ============================================================================

// One place run twice, with the fixed window and with the windowed rule.
// Figures are rise delay, rise transition, fall delay, fall transition, in s.
struct WindowCase {
    std::string cell, group, state;
    std::array<double, 4> x{};
    double slew_ns = 0.0;
    double load_pf = 0.0;
    std::array<double, 4> fixed{}, windowed{};
};

struct WindowWorst {
    double share = 0.0;
    std::size_t item = 0;    // index into the cases
    std::size_t figure = 0;  // 0 to 3 as in WindowCase
};

struct WindowCheck {
    std::vector<WindowWorst> cases;  // worst figure of each case
    WindowWorst worst;
    bool pass = false;
};

// |windowed - fixed| over the bound at the fixed figure, per case and over
// all; the check passes when no share is over the limit. No cases, a delay
// that is not a number or a transition that is not a positive finite time
// throws with the place.
WindowCheck check_windows(const std::vector<WindowCase>& cases, double limit, const AccuracyBound& bound = {});

}  // namespace approxeffort
