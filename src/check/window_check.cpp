// ============================================================================
// window_check.cpp : windowed against fixed-window passes
// ============================================================================
#include "check/window_check.hpp"

#include <cmath>
#include <stdexcept>

namespace approxeffort {

const std::vector<std::array<double, 4>>& window_check_points() {
    static const std::vector<std::array<double, 4>> points{{2, 2, 2, 2}, {2, -2, 2, -2}, {-2, 2, -2, 2}};
    return points;
}

std::vector<double> window_check_places(const std::vector<double>& axis) {
    if (axis.size() < 2) throw std::runtime_error("window check places need an axis of at least two values");
    return {axis.front(), 0.5 * (axis[axis.size() - 2] + axis.back())};
}

WindowCheck check_windows(const std::vector<WindowCase>& cases, double limit, const AccuracyBound& bound) {
    if (cases.empty()) throw std::runtime_error("window check has no cases");
    if (!(limit > 0.0) || !std::isfinite(limit)) throw std::runtime_error("window check limit must be positive");
    WindowCheck check;
    for (std::size_t item = 0; item < cases.size(); ++item) {
        const WindowCase& place = cases[item];
        WindowWorst worst{-1.0, item, 0};
        for (std::size_t figure = 0; figure < 4; ++figure) {
            const double fixed = place.fixed[figure];
            const double windowed = place.windowed[figure];
            // A delay can be negative at a slow slew and a light load; a
            // transition cannot.
            const bool transition = figure % 2 == 1;
            if (!std::isfinite(fixed) || !std::isfinite(windowed) || (transition && !(fixed > 0.0 && windowed > 0.0)))
                throw std::runtime_error("window check: " + place.cell + " " + place.group + " [" + place.state +
                                         "] figure " + std::to_string(figure) +
                                         (transition ? " is not a positive time" : " is not a number"));
            const double share = std::fabs(windowed - fixed) / bound.at(Time::seconds(fixed)).in_seconds();
            if (share > worst.share) worst = {share, item, figure};
        }
        if (item == 0 || worst.share > check.worst.share) check.worst = worst;
        check.cases.push_back(worst);
    }
    check.pass = check.worst.share <= limit;
    return check;
}

}  // namespace approxeffort
