// ============================================================================
// results.hpp : arc bench results reader with pass checks
// ============================================================================
#pragma once

#include <array>
#include <istream>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell/netlist.hpp"
#include "spice/arc_deck.hpp"

namespace approxeffort {

// One pass. Edges are output edges; a failed row keeps its reason and the
// simulator's messages and carries no figures.
struct ArcRow {
    int pass = -1;
    int point = -1;                  // through the deck
    std::size_t block = 0;
    std::array<double, 4> coded{};   // the point's factors
    double slew_ns = 0.0;
    double load_pf = 0.0;
    bool ok = false;
    std::string failure;
    std::vector<std::string> messages;
    double rise_delay_s = 0.0;
    double rise_transition_s = 0.0;
    double fall_delay_s = 0.0;
    double fall_transition_s = 0.0;
    // by order in the pass: input 50% to the output's 80% (rising) or 20%
    // (falling), and the 20-80 transition
    double first_end_s = 0.0, first_transition_s = 0.0;
    double second_end_s = 0.0, second_transition_s = 0.0;
};

struct ArcResults {
    std::string source;
    std::vector<ArcRow> rows;
    int failed() const;
};

// Throws on a truncated file (no completion line), a pass count or order that
// differs from the bench, or a nominal device value that is missing.
ArcResults read_arc_results(std::istream& in, const std::string& source, const Subcircuit& cell,
                            const std::vector<ArcBench>& blocks, const FactorTable& factors,
                            const Conditions& conditions);
ArcResults read_arc_results(std::istream& in, const std::string& source, const Subcircuit& cell,
                            const ArcBench& bench, const FactorTable& factors, const Conditions& conditions);

ArcResults read_arc_results_file(const std::string& path, const Subcircuit& cell, const std::vector<ArcBench>& blocks,
                                 const FactorTable& factors, const Conditions& conditions);
ArcResults read_arc_results_file(const std::string& path, const Subcircuit& cell, const ArcBench& bench,
                                 const FactorTable& factors, const Conditions& conditions);

// key=value fields of a ROW, RB or NOM line
std::map<std::string, std::string> parse_fields(const std::string& line);

// the field as a finite number, or nothing when it is absent or garbled
std::optional<double> field_number(const std::map<std::string, std::string>& fields, const std::string& key);

}  // namespace approxeffort
