// ============================================================================
// playback.cpp : places of the slow3s playback
// ============================================================================
#include "check/playback.hpp"

#include <stdexcept>

namespace approxeffort {

std::vector<GatePosition> playback_positions(const Grid& index) {
    validate_grid(index);
    const auto& slews = index.slews_ns;
    const auto& loads = index.loads_pf;
    const std::size_t n = slews.size(), m = loads.size();
    if (n < 3 || m < 3) throw std::runtime_error("playback needs an index of at least 3 x 3 points");
    auto inside = [](const std::vector<double>& axis, std::size_t k, double fraction) {
        return axis[k] + fraction * (axis[k + 1] - axis[k]);
    };
    return {{slews[0], loads[0], "grid"},
            {slews[0], loads[m - 1], "grid"},
            {slews[n - 1], loads[0], "grid"},
            {slews[n - 1], loads[m - 1], "grid"},
            {slews[n / 2], loads[m / 2], "grid"},
            {inside(slews, n / 2 - 1, 0.37), loads[m / 2], "off_slew"},
            {slews[n / 2], inside(loads, m / 2 - 1, 0.37), "off_load"},
            {inside(slews, n / 3, 0.37), inside(loads, m / 3, 0.37), "off_both"},
            {inside(slews, n - 2, 0.63), inside(loads, m - 2, 0.63), "last"}};
}

}  // namespace approxeffort
