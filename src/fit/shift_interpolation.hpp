// ============================================================================
// shift_interpolation.hpp : monotone cubic interpolation of the process shift
// ============================================================================
#pragma once

#include <vector>

#include "common/table.hpp"

namespace approxeffort {

// Slopes of the monotone piecewise cubic through the points. Inner points
// take the weighted harmonic mean of the neighbouring secants (zero where
// they change sign), the two ends take the end secant. The axis must be
// finite, strictly increasing and hold 2 or more points.
std::vector<double> monotone_slopes(const std::vector<double>& axis, const std::vector<double>& values);

// Value of that cubic at x. Throws for x outside the axis by more than 1e-9
// of its span. Two points give the line.
double monotone_cubic(const std::vector<double>& axis, const std::vector<double>& values, double x);

// Tensor product over the table, along loads in every slew row first and
// then along slews.
double shift_at(const Table2& shift, double slew_ns, double load_pf);

}  // namespace approxeffort
