// ============================================================================
// slow_point.hpp : slow 3-sigma point of one table entry
// ============================================================================
#pragma once

#include <string>

#include "doe/designs.hpp"
#include "fit/response_surface.hpp"
#include "fit/surrogate.hpp"

namespace approxeffort {

// Partial derivatives of a surface at x = 0, which are its x1 to x4
// coefficients for every term set.
Coded surface_gradient(const SurfaceFit& fit);

// Gradient of the table's value at x = 0 at one position, ns per coded unit.
// Each factor's derivative at the sub-grid nodes is interpolated as the shift
// is. The interpolant is odd and of degree one in its node values, so this is
// the derivative of the surrogate along each factor.
Coded table_gradient(const TableSurrogate& table, double slew_ns, double load_pf);

// Slow 3-sigma point of one entry. With sigma 1/3 coded per factor, the unit
// vector along the gradient gives mean plus 3 sigma under a linear response,
// and 3 sigma is the gradient's length.
struct SlowPoint {
    Coded x{};
    Coded gradient_ns{};
    double three_sigma_ns = 0;   // |gradient|
    double nominal_ns = 0;       // surrogate at x = 0
    double value_ns = 0;         // surrogate at x
};

// A gradient shorter than this is zero: a fitted surface with no linear
// response still carries rounding noise of about 1e-17 ns.
constexpr double zero_gradient_ns = 1e-9;

// Throws, naming the table and the position, when the gradient is zero or not
// finite, or when the position lies outside the written index.
SlowPoint slow_point(const TableSurrogate& table, double slew_ns, double load_pf);

}  // namespace approxeffort
