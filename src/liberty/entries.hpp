// ============================================================================
// entries.hpp : one timing table of a parsed Liberty library
// ============================================================================
#pragma once

#include <string>

#include "common/table.hpp"
#include "liberty/parser.hpp"

namespace approxeffort {

// The table of one timing group, in ns and pF. Throws unless the library is
// in ns and pF and holds exactly one such cell, output pin, timing group and
// table, with a value for every index point.
Table2 liberty_table(const LibertyGroup& library, const std::string& cell, const std::string& output,
                     const std::string& related_pin, const std::string& timing_sense, const std::string& kind);

// The value at one index point of the table, found to 1e-9 relative; throws
// for a position that is no index point.
double table_entry(const Table2& table, double slew_ns, double load_pf);

}  // namespace approxeffort
