// ============================================================================
// slow_not_faster.hpp : slow3s entries against their tt entries
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "liberty/parser.hpp"

namespace approxeffort {

// One slow3s entry below its tt entry, in the libraries' own units.
struct FasterEntry {
    std::string cell, related_pin, output, timing_sense, table;
    double index_1 = 0, index_2 = 0;
    double tt = 0, slow = 0;
};

// Every faster entry, and the entry of least margin (slow minus tt) of each
// timing group and table, ties keeping the first entry in index order.
struct SlowComparison {
    std::vector<FasterEntry> faster, least;
};

// Compares every table entry of every timing group of the slow library with
// the same entry of the tt library. Throws when the two differ in their
// units, cells, output pins, timing groups, tables or indexes, or when a
// value is no number, because then no entry can be judged.
SlowComparison slow_not_faster(const LibertyGroup& tt, const LibertyGroup& slow);

// one line per entry, with its place, both values and their difference
std::string format_faster(const FasterEntry& entry);

}  // namespace approxeffort
