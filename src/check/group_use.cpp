// ============================================================================
// group_use.cpp : whether a timing group's cell enters a library
// ============================================================================
#include "check/group_use.hpp"

#include "common/text.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace approxeffort {

namespace {

std::string figure(double value) { return format_number_as("%.3f", value); }

void check_measured(double value, const std::string& what) {
    if (!std::isfinite(value) || value < 0.0) throw std::runtime_error(what + " is not a measured figure");
}

}  // namespace

std::string group_misses(const GroupFigures& figures, double interpolation_limit) {
    if (!std::isfinite(interpolation_limit) || !(interpolation_limit > 0))
        throw std::runtime_error("interpolation limit " + figure(interpolation_limit) + " is not a share of the bound");
    check_measured(figures.interpolation_share, "interpolation share");
    check_measured(figures.shift_share, "shift check share");
    check_measured(figures.shift_threshold, "shift check threshold");

    // A zero threshold is the unset default, never a result of the time-step study.
    if (!(figures.shift_threshold > 0)) throw std::runtime_error("shift check threshold is not a measured figure");
    check_measured(figures.unseen_share, "unseen-point share");
    std::string misses;
    auto add = [&misses](const std::string& text) { misses += (misses.empty() ? "" : "; ") + text; };
    if (figures.interpolation_share > interpolation_limit)
        add("interpolation " + figure(figures.interpolation_share) + " of the bound (limit " +
            figure(interpolation_limit) + ")");
    if (figures.shift_share > figures.shift_threshold)
        add("shift check " + figure(figures.shift_share) + " of the bound after the last round (threshold " +
            figure(figures.shift_threshold) + ")");
    if (figures.unseen_share > 1.0)
        add("unseen points " + figure(figures.unseen_share) + " of the bound (5% or 2 ps)");
    return misses;
}

GroupUse group_use(const std::string& group, const GroupFigures& figures, bool listed_as_miss) {
    const std::string misses = group_misses(figures);
    if (!misses.empty() && !listed_as_miss)
        throw std::runtime_error(group + " misses: " + misses +
                                 "; list it in signoff/pending to leave its cell out of the library");
    if (misses.empty() && listed_as_miss)
        throw std::runtime_error(group + " is listed as a miss but meets every limit; remove its row from "
                                 "signoff/pending");
    return misses.empty() ? GroupUse::write : GroupUse::leave_out;
}

}  // namespace approxeffort
