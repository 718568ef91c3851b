// ============================================================================
// window_check.hpp : windowed against fixed-window passes
// ============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

#include "common/units.hpp"

namespace approxeffort {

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
