// ============================================================================
// shift_interpolation.hpp : monotone cubic interpolation of the process shift
// ============================================================================
#pragma once

#include <vector>

#include "fit/table.hpp"

namespace approxeffort {

// Fritsch-Carlson slopes of the monotone piecewise cubic through the points.
// The axis must be finite, strictly increasing and hold 2 or more points.
std::vector<double> monotone_slopes(const std::vector<double>& axis, const std::vector<double>& values);

// Value of that cubic at x. Throws for x outside the axis by more than 1e-9
// of its span. Two points give the line.
double monotone_cubic(const std::vector<double>& axis, const std::vector<double>& values, double x);

// Tensor product over the table, along loads in every slew row first and
// then along slews.
double shift_at(const Table2& shift, double slew_ns, double load_pf);

}  // namespace approxeffort
