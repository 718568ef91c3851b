// ============================================================================
// writer.hpp : whole Liberty library from characterised cells
// ============================================================================
#pragma once

#include "common/units.hpp"
#include "liberty/header.hpp"

#include <string>
#include <vector>

namespace approxeffort {

struct Table {
    std::vector<double> index_1_ns;
    std::vector<double> index_2_pf;
    std::vector<std::vector<double>> values_ns;  // values_ns[slew][load]
};

struct TimingArc {
    std::string related_pin;
    std::string timing_sense;  // positive_unate, negative_unate or non_unate
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
};

struct InputPin {
    std::string name;
    Capacitance rise;
    Capacitance fall;
};

struct OutputPin {
    std::string name;
    std::string function;
    std::vector<TimingArc> arcs;
};

struct CellModel {
    std::string name;
    double area_um2 = 0.0;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
};

struct LibraryInfo {
    std::string library_name;
    std::vector<std::string> comments;  // one line each, placed above the library group
};

// Throws when a table disagrees with its index, an index is not positive and
// strictly increasing, or any number is not finite.
std::string write_library(const LibraryHeader& header, const LibraryInfo& info, const std::vector<CellModel>& cells);

// Comment block placed ahead of a library group.
std::string format_liberty_comments(const std::vector<std::string>& comments);

}  // namespace approxeffort
