// ============================================================================
// committed_points.hpp : recorded slow points of a committed slow3s file
// ============================================================================
#pragma once

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

#include "cell/recognise.hpp"
#include "common/table.hpp"
#include "doe/designs.hpp"

namespace approxeffort {

// the entries played back in every table: the first, the middle and the last
std::vector<std::pair<std::size_t, std::size_t>> committed_entries(const Grid& index);

// One table entry with its recorded point and slowest side state; table
// counts in cell_rise, rise_transition, cell_fall, fall_transition order.
struct CommittedEntry {
    int table = 0;
    std::size_t slew = 0, load = 0;
    int state = 0;
    Coded x{};
};

struct CommittedGroup {
    TimingGroup group;
    Grid index;
    std::vector<CommittedEntry> entries;
};

// The model digest that a slow3s Liberty text states in its header comment
// ("Model file sha256 HEX"); throws when it states none or more than one.
std::string liberty_model_digest(const std::string& liberty_text);

// Reads the text of CELL.points.json and keeps the committed entries of every
// table. Throws for garbled text, another cell, a factor-table digest other
// than the current one, a model digest other than the one its Liberty file
// states, a point that is no unit vector within its rounding, a state that is
// no state of its group, and a missing table or entry.
std::vector<CommittedGroup> read_committed_points(const std::string& text, const std::string& cell,
                                                  const std::string& factor_digest, const std::string& model_digest);

}  // namespace approxeffort
