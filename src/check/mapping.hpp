// ============================================================================
// mapping.hpp : abc mapping and OpenSTA timing of the synth design
// ============================================================================
#pragma once

#include <map>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "liberty/parser.hpp"

namespace approxeffort {

// The Yosys script and the OpenSTA script print these lines last.
constexpr const char* mapping_end_marker = "approxeffort mapping end";
constexpr const char* timing_end_marker  = "approxeffort timing end";

// ----------------------------------------------------------------------------
// cells abc needs
// ----------------------------------------------------------------------------

// abc crashes on a library without a buffer and refuses one without a
// two-input AND, NAND, OR or NOR.
enum class MappingNeed { buffer, two_input_gate };

std::string need_name(MappingNeed need);

// Value of a Liberty function (! ' ^ & * | + and juxtaposition, 0 and 1).
// Throws on a garbled text or a pin that is not given.
bool evaluate_function(const std::string& function, const std::map<std::string, bool>& pins);

// Needs that no cell of the library meets, by each cell's input pins and the
// function of its single output. Cells marked dont_use are left out. Throws
// when the group is not a library or a function cannot be read.
std::vector<MappingNeed> missing_needs(const LibertyGroup& library);

// Need met by a kit cell of that name: buf_N, or and2_N, nand2_N, or2_N and
// nor2_N, with or without the library prefix.
std::optional<MappingNeed> need_by_name(const std::string& cell);

// ----------------------------------------------------------------------------
// judges
// ----------------------------------------------------------------------------

struct MapLog {
    bool abc_failed = false;
    std::vector<std::string> problems;
    // abc's own lines from the failing pass, for the report
    std::vector<std::string> abc_messages;
};

struct MappedCells {
    std::map<std::string, int> counts;
    int total = 0;
    std::vector<std::string> problems;
};

struct TimedPath {
    std::string startpoint, endpoint;
    double arrival_ns = 0;
    std::vector<std::string> problems;
};

MapLog judge_map_log(const std::string& log);

// The netlist is Yosys output of write_verilog -noattr -noexpr. Every
// instance must be a library cell; an internal cell ($_AND_), an assign with
// an operator, a module other than one, or no instance at all is a problem.
MappedCells judge_netlist(const std::string& netlist, const std::set<std::string>& library_cells);

// One unconstrained max path with a finite positive arrival time.
TimedPath judge_timing_log(const std::string& log);

// ----------------------------------------------------------------------------
// corner rule
// ----------------------------------------------------------------------------

enum class MappingVerdict { pass, listed_miss, fail };

struct CornerJudgement {
    MappingVerdict verdict = MappingVerdict::fail;
    std::vector<std::string> listed_cells;
    std::vector<std::string> reasons;
};

// Corners are tt and slow3s; any other name throws. A failed mapping is a
// listed miss only when abc failed, the library lacks a needed cell, and the
// row miss:mapping:CORNER names, for every missing need, a cell that meets
// it and is itself a listed miss of the corner (miss:CELL:... for tt,
// miss:CELL:slow3s:... for slow3s). A miss:mapping row over a mapping that
// passes is a failure, and so is a second row of the corner.
CornerJudgement judge_corner(const std::string& corner, const std::vector<MappingNeed>& missing,
                             const std::vector<std::string>& mapping_problems, bool abc_failed,
                             const std::vector<std::pair<std::string, std::string>>& pending);

// ----------------------------------------------------------------------------
// runs
// ----------------------------------------------------------------------------

struct MappingFiles {
    std::string design, yosys_template, sta_script;
    std::string top = "adder_mux";
};

// synth/adder_mux.v, synth/map.ys and sta/time_mapped.tcl under the root
MappingFiles project_mapping_files(const std::string& root);

struct MappingRun {
    std::string liberty, library_name;
    std::vector<MappingNeed> missing;
    MapLog map;
    MappedCells cells;
    TimedPath path;
    bool timed = false;
    std::vector<std::string> problems;
};

// Maps the design to the library with Yosys and times the netlist with
// OpenSTA. Scripts, logs and the netlist are kept in the work folder, whose
// earlier outputs are removed first. The timing runs only on a clean map.
MappingRun map_and_time(const std::string& liberty, const MappingFiles& files, const std::string& work_folder);

}  // namespace approxeffort
