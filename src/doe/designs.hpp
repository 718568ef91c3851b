// ============================================================================
// designs.hpp : coded designs of experiments and Latin-hypercube points
// ============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "spice/arc_deck.hpp"

namespace approxeffort {

// x1..x4 in coded units, +1 slow
using Coded = std::array<double, 4>;

// 5, 11 and 15 terms for four factors
enum class Terms { linear, interactions, quadratic };

struct Design {
    std::string name;            // one of design_names()
    std::vector<Coded> points;   // centre first, once, when the design has one
    Terms terms;                 // the largest model that leaves residual degrees of freedom
};

// full3, full2, axial, circumscribed, inscribed, on-cube
const std::vector<std::string>& design_names();
inline const std::string default_design = "on-cube";

// Points run in this order: the centre, the axial points x1+, x1-, x2+, ...
// x4-, then the rest. An unknown name throws with every valid name.
Design make_design(const std::string& name);

// "1", "x1".."x4", "x1*x2".."x3*x4", "x1^2".."x4^2"
std::vector<std::string> term_names(Terms terms);
int term_count(Terms terms);
std::vector<double> term_row(Terms terms, const Coded& x);

// every |x_k| <= 1, with 1e-12 slack
bool inside_range(const Coded& x);

// The largest |x_k| over the design's points, so the box the design spans is
// -reach to reach on every factor. A design with no point or a non-finite
// coordinate throws.
double design_reach(const Design& design);

// L when the points are every one of the L^4 combinations of the same L
// levels on each factor, once each, else 0.
int full_factorial_levels(const Design& design);

// Words for the design read from its points, such as "full factorial,
// 3 levels" or "central composite, axial points at 2, cube at 1". A design of
// no such form throws.
std::string describe_design(const Design& design);

// Euclidean distance in coded units
double coded_distance(const Coded& a, const Coded& b);

// factor values
struct FactorValues {
    double delvto_n_v, delvto_p_v, mulu0_n, mulu0_p;
};

FactorValues factor_values(const FactorTable& table, const Coded& x);

// Latin hypercube of count points in [-1, 1]^4 from std::mt19937_64 seeded
// with seed. A draw with a point closer than min_distance to a point of avoid
// or to another of its own points is discarded and the whole hypercube drawn
// again from the same generator, up to 1000 times before it throws. The
// uniforms and the shuffle are derived from the engine's raw output, so a seed
// gives the same points with every standard library.
std::vector<Coded> latin_hypercube(int count, std::uint64_t seed, const std::vector<Coded>& avoid,
                                   double min_distance);

}  // namespace approxeffort
