// ============================================================================
// arc_coverage.hpp : written timing arcs against recognised groups
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cell/recognise.hpp"

namespace approxeffort {

// ----------------------------------------------------------------------------
// library arcs
// ----------------------------------------------------------------------------

struct LibraryArc {
    std::string related_pin, output, sense;
};

struct LibraryCell {
    std::string name;
    std::vector<LibraryArc> arcs;
};

// Reading faults are kept with the file, so a library that cannot be read
// still shows in the report.
struct CoverageLibrary {
    std::string file;
    std::vector<LibraryCell> cells;
    std::vector<std::string> faults;
};

// Cells of one library text with the arcs of their timing groups. Text that
// does not parse, a top group that is not a library, a library with no cell,
// a cell repeated, and a timing group without exactly one related_pin and one
// timing_sense are faults of the result.
CoverageLibrary read_coverage_library(const std::string& text, const std::string& file);
CoverageLibrary unreadable_library(const std::string& file, const std::string& reason);

// ----------------------------------------------------------------------------
// pending rows
// ----------------------------------------------------------------------------

// KEY REASON rows of signoff/pending, in file order
std::vector<std::pair<std::string, std::string>> pending_rows(const std::string& text);

// A figure is a decimal number such as 1.084 that does not start inside a
// word, so a cell name (a21oi_1) or a phase number gives none.
bool gives_figure(const std::string& reason);

// ----------------------------------------------------------------------------
// comparison
// ----------------------------------------------------------------------------

// Every fault as one line naming the library file, the cell and, for an arc,
// PIN-OUT:SENSE. Each library cell must have exactly the recognised groups.
// A tt cell must also be in a slow3s library unless signoff/pending holds a
// row miss:CELL:slow3s:PIN-OUT:SENSE of a recognised group whose reason gives
// a figure, and every slow3s cell must be in a tt library.
std::vector<std::string> arc_coverage_faults(const std::vector<CoverageLibrary>& tt,
                                             const std::vector<CoverageLibrary>& slow3s,
                                             const std::map<std::string, Recognition>& recognitions,
                                             const std::vector<std::pair<std::string, std::string>>& pending);

}  // namespace approxeffort
