// ============================================================================
// dcalc.hpp : table lookups through OpenSTA's report_dcalc
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace approxeffort {

// One arc of one cell at one input transition and one output load. The sense
// picks one timing group where a pin pair carries two (a binate select).
struct DcalcQuery {
    std::string cell, related_pin, output, timing_sense;
    double slew_ns = 0, load_pf = 0;
};

// By output edge: rise is cell_rise and rise_transition.
struct DcalcValues {
    double rise_delay_ns = 0, rise_slew_ns = 0, fall_delay_ns = 0, fall_slew_ns = 0;
};

// Signal pins of one cell, in library order.
struct CellPins {
    std::vector<std::string> inputs, outputs;
};

// Every cell of a Liberty file; a pin of another direction throws.
std::map<std::string, CellPins> liberty_cell_pins(const std::string& liberty_path);

// ----------------------------------------------------------------------------
// Files for OpenSTA
// ----------------------------------------------------------------------------

// One instance per query (q0, q1, ...) with every signal pin on its own port
// (q0_A), so each query sets its own transition and load.
std::string dcalc_netlist(const std::vector<DcalcQuery>& queries, const std::map<std::string, CellPins>& pins);

std::string dcalc_script(const std::string& liberty_path, const std::string& netlist_path,
                         const std::vector<DcalcQuery>& queries);

// ----------------------------------------------------------------------------
// Log
// ----------------------------------------------------------------------------

// OpenSTA prints the lookup in the library's own time unit, which the log
// states before the command units are set. Anything the parser cannot
// account for throws with the query and the log line.
std::vector<DcalcValues> parse_dcalc(const std::string& log, const std::vector<DcalcQuery>& queries);

// Writes dcalc.v and dcalc.tcl into the work folder, runs sta there with a
// time-out, keeps dcalc.log and parses it.
std::vector<DcalcValues> run_dcalc(const std::string& liberty_path, const std::vector<DcalcQuery>& queries,
                                   const std::string& work_folder);

}  // namespace approxeffort
