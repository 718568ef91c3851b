// ============================================================================
// slow3s_use.hpp : whole-cell rule of the slow3s library
// ============================================================================
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace approxeffort {

// Worst share of one group and edge in one slow3s gate.
struct Slow3sFigure {
    std::string step, key, edge, quantity;
    double share = 0;
};

// The groups of a cell that miss a slow3s gate (a share over 1) or hold an
// entry faster than tt (faster, by key, with its figures), each as
// "KEY: figures". A miss takes the whole cell out of slow3s and must be
// listed. Throws for a share that is no number, a group without a figure from
// every step, a miss that listed does not hold, a listed group that misses
// nothing, and a listed or faster key that names no group. keys and listed
// hold PIN-OUTPUT:SENSE.
std::vector<std::string> slow3s_misses(const std::vector<std::string>& keys, const std::vector<std::string>& steps,
                                       const std::vector<Slow3sFigure>& figures,
                                       const std::map<std::string, std::string>& faster,
                                       const std::set<std::string>& listed);

}  // namespace approxeffort
