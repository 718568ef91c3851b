// ============================================================================
// test_check_mapping.cpp : tests of the abc mapping and timing check
// ============================================================================
#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "check/arc_coverage.hpp"
#include "check/mapping.hpp"
#include "check/tool_read.hpp"
#include "liberty/merge.hpp"
#include "liberty/parser.hpp"
#include "test_support.hpp"

using namespace approxeffort;
namespace fs = std::filesystem;

namespace {

const std::string root = PROJECT_ROOT;
const std::string buf_1 = "sky130_fd_sc_hd__buf_1";
const std::string nand2_1 = "sky130_fd_sc_hd__nand2_1";
const std::set<std::string> committed_cells = {"sky130_fd_sc_hd__a21oi_1", buf_1, "sky130_fd_sc_hd__bufinv_8",
                                               "sky130_fd_sc_hd__inv_1", nand2_1};

using Rows = std::vector<std::pair<std::string, std::string>>;

std::string recorded(const std::string& tool, const std::string& name) {
    return read_text_file(root + "/tests/cases/" + tool + "/" + name);
}

std::string work_folder(const std::string& name) {
    return (scratch_folder("approxeffort_mapping") / name).string();
}

bool any_holds(const std::vector<std::string>& lines, const std::string& part) {
    for (const auto& line : lines)
        if (line.find(part) != std::string::npos) return true;
    return false;
}

std::string first_of(const std::vector<std::string>& lines) { return lines.empty() ? "" : lines.front(); }

// Merge of committed per-cell files by the product's merge, written to the
// work folder.
std::string merged_library(const std::string& corner, const std::vector<std::string>& cells,
                           const std::string& folder) {
    std::vector<std::string> texts;
    for (const auto& cell : cells) texts.push_back(read_text_file(root + "/liberty/" + corner + "/" + cell + ".lib"));
    fs::create_directories(folder);
    const std::string path = folder + "/approxeffort_" + corner + ".lib";
    std::ofstream(path) << merge_libraries(texts, "approxeffort_" + corner, {});
    return path;
}

std::vector<std::string> committed_cells_of(const std::string& corner) {
    std::vector<std::string> cells;
    for (const auto& entry : fs::directory_iterator(root + "/liberty/" + corner))
        if (entry.path().extension() == ".lib") cells.push_back(entry.path().stem().string());
    std::sort(cells.begin(), cells.end());
    return cells;
}

// ----------------------------------------------------------------------------
// planted libraries
// ----------------------------------------------------------------------------

struct PlantedCell {
    std::string name;
    std::vector<std::string> inputs;
    std::string function;
    bool dont_use = false;
};

LibertyGroup planted_library(const std::vector<PlantedCell>& cells) {
    std::string text = "library (planted) {\n";
    for (const auto& cell : cells) {
        text += "  cell (" + cell.name + ") {\n";
        if (cell.dont_use) text += "    dont_use : true;\n";
        for (const auto& pin : cell.inputs) text += "    pin (" + pin + ") { direction : input; }\n";
        text += "    pin (Y) { direction : output; function : \"" + cell.function + "\"; }\n  }\n";
    }
    return parse_liberty(text + "}\n", "planted");
}

const PlantedCell inverter = {"inv_1", {"A"}, "!A"};
const PlantedCell buffer = {"buf_1", {"A"}, "A"};
const PlantedCell nand2 = {"nand2_1", {"A", "B"}, "!(A&B)"};

// ----------------------------------------------------------------------------
// planted timing logs
// ----------------------------------------------------------------------------

std::string timing_log(const std::string& arrival) {
    return "Startpoint: a[0] (input port)\nEndpoint: y[0] (output port)\nPath Group: unconstrained\n"
           "Path Type: max\n   " + arrival + "   data arrival time\n(Path is unconstrained)\n" +
           timing_end_marker + "\n";
}

// ----------------------------------------------------------------------------
// pending rows
// ----------------------------------------------------------------------------

const std::vector<std::string> abc_failure = {"yosys: ERROR: ABC failed with status B"};

const std::pair<std::string, std::string> buf_1_tt_miss = {"miss:" + buf_1 + ":A-X:positive_unate",
                                                           "shift check 0.31 of the bound"};
const std::pair<std::string, std::string> buf_1_slow3s_miss = {"miss:" + buf_1 + ":slow3s:A-X:positive_unate",
                                                               "playback 1.12 of the bound"};
const std::pair<std::string, std::string> nand2_1_tt_miss = {"miss:" + nand2_1 + ":A-Y:negative_unate",
                                                             "unseen-point gate 1.05"};

}  // namespace

// ============================================================================
// cells abc needs
// ============================================================================

TEST(CheckMapping, FunctionsEvaluate) {
    const std::map<std::string, bool> pins = {{"A1", true}, {"A2", false}, {"B1", false}};
    EXPECT_TRUE(evaluate_function("!((A1&A2) | B1)", pins));
    EXPECT_FALSE(evaluate_function("(A1 A2) + B1", pins));
    EXPECT_TRUE(evaluate_function("A1*A2'", pins));
    EXPECT_TRUE(evaluate_function("A1 ^ A2", pins));
    EXPECT_FALSE(evaluate_function("!A1", pins));
    EXPECT_TRUE(evaluate_function("1", pins));
    EXPECT_FALSE(evaluate_function("A1 & 0", pins));

    // ^ binds tighter than & and |
    EXPECT_TRUE(evaluate_function("A2 | A1 ^ B1", pins));
    EXPECT_FALSE(evaluate_function("A2 & A1 ^ A1", pins));
}

TEST(CheckMapping, GarbledFunctionThrows) {
    const std::map<std::string, bool> pins = {{"A", true}, {"B", false}};
    expect_throw_with([&] { evaluate_function("A &", pins); }, "ends early");
    expect_throw_with([&] { evaluate_function("(A | B", pins); }, "not closed");
    expect_throw_with([&] { evaluate_function("A | C", pins); }, "names no input pin 'C'");
    expect_throw_with([&] { evaluate_function("A $ B", pins); }, "unexpected '$'");
    expect_throw_with([&] { evaluate_function("", pins); }, "ends early");
}

TEST(CheckMapping, NeedsOfPlantedLibraries) {
    using Needs = std::vector<MappingNeed>;
    const Needs both = {MappingNeed::buffer, MappingNeed::two_input_gate};
    EXPECT_EQ(missing_needs(planted_library({inverter})), both);
    EXPECT_EQ(missing_needs(planted_library({inverter, buffer})), Needs{MappingNeed::two_input_gate});
    EXPECT_EQ(missing_needs(planted_library({inverter, nand2})), Needs{MappingNeed::buffer});
    EXPECT_EQ(missing_needs(planted_library({nand2, buffer})), Needs{});

    // each two-input form, and forms that are none
    for (const char* function : {"A&B", "A|B", "!(A|B)", "A' + B'"})
        EXPECT_EQ(missing_needs(planted_library({buffer, {"gate", {"A", "B"}, function}})), Needs{}) << function;
    for (const char* function : {"A^B", "A&!B", "A", "!(A^B)"})
        EXPECT_EQ(missing_needs(planted_library({buffer, {"gate", {"A", "B"}, function}})),
                  Needs{MappingNeed::two_input_gate})
            << function;
    EXPECT_EQ(missing_needs(planted_library({buffer, {"and3", {"A", "B", "C"}, "A&B&C"}})),
              Needs{MappingNeed::two_input_gate});

    // a dont_use cell is no help
    PlantedCell unused = buffer;
    unused.dont_use = true;
    EXPECT_EQ(missing_needs(planted_library({unused, nand2})), Needs{MappingNeed::buffer});
}

TEST(CheckMapping, GarbledLibraryThrows) {
    expect_throw_with([] { missing_needs(planted_library({buffer, {"gate", {"A", "B"}, "A & & B"}})); }, "gate");
    expect_throw_with([] { missing_needs(parse_liberty("cell (x) { }\n", "cell")); }, "not a library");
}

TEST(CheckMapping, NeedsByKitName) {
    EXPECT_EQ(need_by_name("buf_1"), MappingNeed::buffer);
    EXPECT_EQ(need_by_name("sky130_fd_sc_hd__buf_16"), MappingNeed::buffer);
    for (const char* cell : {"nand2_1", "sky130_fd_sc_hd__nor2_4", "and2_0", "or2_2"})
        EXPECT_EQ(need_by_name(cell), MappingNeed::two_input_gate) << cell;
    for (const char* cell : {"nand2b_1", "clkbuf_1", "buf", "buf_", "buf_x", "inv_1", "a21oi_1", "nand3_1"})
        EXPECT_FALSE(need_by_name(cell).has_value()) << cell;
}

// ============================================================================
// Yosys log
// ============================================================================

TEST(CheckMapping, CleanMapLogPasses) {
    const MapLog log = judge_map_log(recorded("yosys", "map_clean.txt"));
    EXPECT_FALSE(log.abc_failed);
    EXPECT_TRUE(log.problems.empty()) << first_of(log.problems);
    EXPECT_TRUE(log.abc_messages.empty());
}

// Three committed cells give abc two cell classes, which it refuses.
TEST(CheckMapping, AbcRefusalFails) {
    const MapLog log = judge_map_log(recorded("yosys", "map_abc_classes.txt"));
    EXPECT_TRUE(log.abc_failed);
    EXPECT_TRUE(any_holds(log.abc_messages, "Library with only 2 cell classes cannot be used."));
    EXPECT_TRUE(any_holds(log.problems, "ERROR: ABC script did not complete successfully"));
    EXPECT_TRUE(any_holds(log.problems, "no end marker"));
}

// inv_1, a21oi_1 and nand2_1 without a buffer crash abc.
TEST(CheckMapping, AbcCrashFails) {
    const MapLog log = judge_map_log(recorded("yosys", "map_abc_crash.txt"));
    EXPECT_TRUE(log.abc_failed);
    EXPECT_TRUE(any_holds(log.abc_messages, "ABC failed with status B"));
    EXPECT_TRUE(any_holds(log.problems, "no end marker"));
}

// The planted design declares no wire carry; Yosys warns and goes on.
TEST(CheckMapping, WarningFails) {
    const MapLog log = judge_map_log(recorded("yosys", "map_warning.txt"));
    EXPECT_FALSE(log.abc_failed);
    ASSERT_EQ(log.problems.size(), 1u) << first_of(log.problems);
    EXPECT_TRUE(any_holds(log.problems, "implicitly declared"));
}

TEST(CheckMapping, MissingMarkerFails) {
    const MapLog log = judge_map_log(recorded("yosys", "map_no_marker.txt"));
    EXPECT_FALSE(log.abc_failed);
    ASSERT_EQ(log.problems.size(), 1u);
    EXPECT_TRUE(any_holds(log.problems, "no end marker"));
}

// Only the exact scorr line is allowed among abc's warnings.
TEST(CheckMapping, OnlyTheScorrWarningIsAllowed) {
    const std::string clean = recorded("yosys", "map_clean.txt");
    const std::string scorr = "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").";
    ASSERT_NE(clean.find(scorr), std::string::npos);
    std::string other = clean;
    other.insert(clean.find(scorr), "ABC: Warning: The network is combinational.\n");
    EXPECT_FALSE(judge_map_log(other).problems.empty());
    std::string error = clean;
    error.insert(clean.find(scorr), "ABC: Error: Cannot find the cell.\n");
    EXPECT_TRUE(judge_map_log(error).abc_failed);
}

TEST(CheckMapping, EmptyOrAbcLessLogFails) {
    const MapLog empty = judge_map_log("");
    EXPECT_TRUE(any_holds(empty.problems, "no ABC pass"));
    EXPECT_TRUE(any_holds(empty.problems, "no end marker"));
    EXPECT_EQ(judge_map_log(std::string(mapping_end_marker) + "\n").problems.size(), 1u);
}

// ============================================================================
// mapped netlist
// ============================================================================

TEST(CheckMapping, CleanNetlistCounts) {
    const MappedCells cells = judge_netlist(recorded("yosys", "netlist_clean.v"), committed_cells);
    EXPECT_TRUE(cells.problems.empty()) << first_of(cells.problems);
    int sum = 0;
    for (const auto& [cell, count] : cells.counts) {
        EXPECT_TRUE(committed_cells.count(cell)) << cell;
        sum += count;
    }
    EXPECT_EQ(sum, cells.total);
    EXPECT_GT(cells.total, 10);
}

// The same netlist against a library without nand2_1, and without inv_1.
TEST(CheckMapping, ForeignCellFails) {
    const std::string netlist = recorded("yosys", "netlist_clean.v");
    for (const std::string& left_out : {nand2_1, std::string("sky130_fd_sc_hd__inv_1")}) {
        std::set<std::string> library = committed_cells;
        library.erase(left_out);
        const MappedCells cells = judge_netlist(netlist, library);
        ASSERT_EQ(cells.problems.size(), 1u) << left_out;
        EXPECT_TRUE(any_holds(cells.problems, left_out + " is not in the library"));
    }
}

// synth without abc leaves Yosys's own gates.
TEST(CheckMapping, InternalCellFails) {
    const MappedCells cells = judge_netlist(recorded("yosys", "netlist_unmapped.v"), committed_cells);
    EXPECT_TRUE(any_holds(cells.problems, "Yosys internal cell $_NAND_"));
    EXPECT_FALSE(any_holds(cells.problems, "not in the library"));
}

TEST(CheckMapping, AssignsAreConnectionsOnly) {
    const std::string head = "module m(a, y, z);\n  input [1:0] a;\n  output y;\n  output [1:0] z;\n"
                             "  sky130_fd_sc_hd__inv_1 u (\n    .A(a[0]),\n    .Y(y)\n  );\n";
    EXPECT_TRUE(judge_netlist(head + "  assign z = { a[1], 1'h0 };\nendmodule\n", committed_cells).problems.empty());
    const MappedCells logic = judge_netlist(head + "  assign z = a & 2'h1;\nendmodule\n", committed_cells);
    EXPECT_TRUE(any_holds(logic.problems, "operator '&'"));
}

TEST(CheckMapping, GarbledNetlistFails) {
    const std::string netlist = recorded("yosys", "netlist_clean.v");
    EXPECT_FALSE(judge_netlist(netlist.substr(0, netlist.size() / 2), committed_cells).problems.empty());
    EXPECT_TRUE(any_holds(judge_netlist("", committed_cells).problems, "no cell instance"));
    EXPECT_TRUE(any_holds(judge_netlist("/* open", committed_cells).problems, "not closed"));
    EXPECT_TRUE(any_holds(judge_netlist(netlist + netlist, committed_cells).problems, "2 modules"));
    EXPECT_TRUE(any_holds(judge_netlist("module m(a); input a; always @(a) ; endmodule", committed_cells).problems,
                          "unparsed"));
}

// ============================================================================
// OpenSTA log
// ============================================================================

TEST(CheckMapping, CleanTimingLogPasses) {
    const TimedPath path = judge_timing_log(recorded("sta", "time_clean.txt"));
    EXPECT_TRUE(path.problems.empty()) << first_of(path.problems);
    EXPECT_GT(path.arrival_ns, 0.1);
    EXPECT_LT(path.arrival_ns, 5.0);
    EXPECT_FALSE(path.startpoint.empty());
    EXPECT_FALSE(path.endpoint.empty());
}

// report_checks without -unconstrained finds no path when there is no clock.
TEST(CheckMapping, TimingLogWithoutPathFails) {
    const TimedPath path = judge_timing_log(recorded("sta", "time_no_path.txt"));
    EXPECT_TRUE(any_holds(path.problems, "no path found"));
    EXPECT_TRUE(any_holds(path.problems, "0 arrival times"));
}

// Timed against the library of three cells, the netlist's nand2_1 become
// black boxes, and OpenSTA still reports a shorter path after its warning.
TEST(CheckMapping, UnlinkedTimingFails) {
    const TimedPath path = judge_timing_log(recorded("sta", "time_unlinked.txt"));
    ASSERT_EQ(path.problems.size(), 1u);
    EXPECT_TRUE(any_holds(path.problems, "module sky130_fd_sc_hd__nand2_1 not found"));
    EXPECT_GT(path.arrival_ns, 0);
}

TEST(CheckMapping, ArrivalMustBeFinitePositive) {
    EXPECT_TRUE(judge_timing_log(timing_log("0.0001")).problems.empty());
    EXPECT_DOUBLE_EQ(judge_timing_log(timing_log("0.6185")).arrival_ns, 0.6185);
    EXPECT_TRUE(any_holds(judge_timing_log(timing_log("0.0000")).problems, "not positive"));
    EXPECT_TRUE(any_holds(judge_timing_log(timing_log("-0.0001")).problems, "not positive"));
    for (const char* garbled : {"nan", "inf", "0.61x", "1e999"})
        EXPECT_TRUE(any_holds(judge_timing_log(timing_log(garbled)).problems, "not a number")) << garbled;
}

TEST(CheckMapping, TimingLogNeedsOnePathAndMarker) {
    const std::string one = timing_log("0.5");
    const std::string body = one.substr(0, one.find(timing_end_marker));
    EXPECT_TRUE(any_holds(judge_timing_log(body + body + timing_end_marker + "\n").problems, "not one path"));
    EXPECT_TRUE(any_holds(judge_timing_log(body).problems, "no end marker"));
    EXPECT_TRUE(any_holds(judge_timing_log("").problems, "not one path"));
}

// ============================================================================
// corner rule
// ============================================================================

TEST(CheckMapping, CornerPassesWithoutRow) {
    const CornerJudgement judgement = judge_corner("tt", {}, {}, false, {buf_1_tt_miss});
    EXPECT_EQ(judgement.verdict, MappingVerdict::pass);
    EXPECT_TRUE(judgement.reasons.empty());
}

TEST(CheckMapping, ListedMissOfEachCorner) {
    const Rows tt = {buf_1_tt_miss, {"miss:mapping:tt", "abc crashes without a buffer, and buf_1 is a listed miss"}};
    const CornerJudgement judgement = judge_corner("tt", {MappingNeed::buffer}, abc_failure, true, tt);
    EXPECT_EQ(judgement.verdict, MappingVerdict::listed_miss);
    EXPECT_EQ(judgement.listed_cells, std::vector<std::string>{buf_1});

    const Rows slow3s = {buf_1_slow3s_miss, {"miss:mapping:slow3s", "no buffer: " + buf_1 + " is a listed miss"}};
    EXPECT_EQ(judge_corner("slow3s", {MappingNeed::buffer}, abc_failure, true, slow3s).verdict,
              MappingVerdict::listed_miss);
}

// A miss of the other corner lists nothing, in either order.
TEST(CheckMapping, MissOfTheOtherCornerFails) {
    const Rows slow3s_row = {buf_1_slow3s_miss, {"miss:mapping:tt", "buf_1"}};
    const CornerJudgement tt = judge_corner("tt", {MappingNeed::buffer}, abc_failure, true, slow3s_row);
    EXPECT_EQ(tt.verdict, MappingVerdict::fail);
    EXPECT_TRUE(any_holds(tt.reasons, "no listed tt miss"));
    const Rows tt_row = {buf_1_tt_miss, {"miss:mapping:slow3s", "buf_1"}};
    EXPECT_EQ(judge_corner("slow3s", {MappingNeed::buffer}, abc_failure, true, tt_row).verdict,
              MappingVerdict::fail);
}

TEST(CheckMapping, UnlistedMissingCellFails) {
    const CornerJudgement no_row = judge_corner("tt", {MappingNeed::buffer}, abc_failure, true, {buf_1_tt_miss});
    EXPECT_EQ(no_row.verdict, MappingVerdict::fail);
    EXPECT_TRUE(any_holds(no_row.reasons, "no miss:mapping:tt"));
    EXPECT_TRUE(any_holds(no_row.reasons, "ABC failed with status B"));

    const CornerJudgement no_cell_row =
        judge_corner("tt", {MappingNeed::buffer}, abc_failure, true, {{"miss:mapping:tt", "buf_1"}});
    EXPECT_EQ(no_cell_row.verdict, MappingVerdict::fail);

    // a listed cell of the wrong kind
    const CornerJudgement wrong_kind = judge_corner("tt", {MappingNeed::buffer}, abc_failure, true,
                                                    {nand2_1_tt_miss, {"miss:mapping:tt", "nand2_1"}});
    EXPECT_EQ(wrong_kind.verdict, MappingVerdict::fail);
    EXPECT_TRUE(any_holds(wrong_kind.reasons, "lacks a buffer"));
}

TEST(CheckMapping, EveryMissingNeedMustBeListed) {
    const std::vector<MappingNeed> both = {MappingNeed::buffer, MappingNeed::two_input_gate};
    const Rows one = {buf_1_tt_miss, nand2_1_tt_miss, {"miss:mapping:tt", "buf_1"}};
    const CornerJudgement part = judge_corner("tt", both, abc_failure, true, one);
    EXPECT_EQ(part.verdict, MappingVerdict::fail);
    EXPECT_TRUE(any_holds(part.reasons, "lacks a two-input"));
    EXPECT_TRUE(part.listed_cells.empty());

    const Rows two = {buf_1_tt_miss, nand2_1_tt_miss, {"miss:mapping:tt", "buf_1 and nand2_1"}};
    const CornerJudgement whole = judge_corner("tt", both, abc_failure, true, two);
    EXPECT_EQ(whole.verdict, MappingVerdict::listed_miss);
    EXPECT_EQ(whole.listed_cells, (std::vector<std::string>{buf_1, nand2_1}));
}

TEST(CheckMapping, StaleMappingRowFails) {
    const Rows rows = {buf_1_tt_miss, {"miss:mapping:tt", "buf_1"}};
    const CornerJudgement judgement = judge_corner("tt", {}, {}, false, rows);
    EXPECT_EQ(judgement.verdict, MappingVerdict::fail);
    EXPECT_TRUE(any_holds(judgement.reasons, "must be removed"));

    // the other corner's row is no concern of this one
    const Rows other = {buf_1_slow3s_miss, {"miss:mapping:slow3s", "buf_1"}};
    EXPECT_EQ(judge_corner("tt", {}, {}, false, other).verdict, MappingVerdict::pass);
}

TEST(CheckMapping, OtherFailuresFail) {
    const Rows rows = {buf_1_tt_miss, {"miss:mapping:tt", "buf_1"}};
    const std::vector<std::string> timing = {"sta: no path found"};

    // every needed cell present
    EXPECT_EQ(judge_corner("tt", {}, abc_failure, true, {}).verdict, MappingVerdict::fail);
    EXPECT_TRUE(any_holds(judge_corner("tt", {}, abc_failure, true, rows).reasons, "every cell abc needs"));

    // a failure that is not abc's
    const CornerJudgement not_abc = judge_corner("tt", {MappingNeed::buffer}, timing, false, rows);
    EXPECT_EQ(not_abc.verdict, MappingVerdict::fail);
    EXPECT_TRUE(any_holds(not_abc.reasons, "not abc's"));

    // a second row
    Rows twice = rows;
    twice.push_back({"miss:mapping:tt", "buf_1"});
    EXPECT_EQ(judge_corner("tt", {MappingNeed::buffer}, abc_failure, true, twice).verdict, MappingVerdict::fail);
}

TEST(CheckMapping, UnknownCornerThrows) {
    expect_throw_with([] { judge_corner("ff", {}, {}, false, {}); }, "neither tt nor slow3s");
}

// ============================================================================
// runs
// ============================================================================

TEST(CheckMapping, MissingInputsFail) {
    const std::string folder = work_folder("inputs");
    fs::create_directories(folder);
    std::ofstream(folder + "/mapped.v") << "stale";

    const MappingRun no_library = map_and_time(root + "/tests/cases/liberty/nokit.lib",
                                               project_mapping_files(root), folder);
    EXPECT_TRUE(any_holds(no_library.problems, "library:"));
    EXPECT_FALSE(fs::exists(folder + "/mapped.v"));

    const std::string library = merged_library("tt", {"sky130_fd_sc_hd__inv_1"}, folder);
    MappingFiles files = project_mapping_files(root);
    files.yosys_template = folder + "/nokit.ys";
    EXPECT_TRUE(any_holds(map_and_time(library, files, folder).problems, "mapping files:"));

    // a template that leaves out a place
    std::ofstream(folder + "/short.ys") << read_text_file(project_mapping_files(root).yosys_template).substr(0, 40);
    files.yosys_template = folder + "/short.ys";
    EXPECT_TRUE(any_holds(map_and_time(library, files, folder).problems, "has no {liberty}"));
}

// The three cells committed first lack both needs, and abc refuses them.
TEST(CheckMapping, FirstThreeCellsFailInAbc) {
    const std::string folder = work_folder("three");
    const std::string library = merged_library(
        "tt", {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__bufinv_8", "sky130_fd_sc_hd__inv_1"}, folder);
    const MappingRun run = map_and_time(library, project_mapping_files(root), folder + "/run");
    EXPECT_EQ(run.missing, (std::vector<MappingNeed>{MappingNeed::buffer, MappingNeed::two_input_gate}));
    EXPECT_TRUE(run.map.abc_failed);
    EXPECT_TRUE(any_holds(run.map.abc_messages, "2 cell classes"));
    EXPECT_FALSE(run.timed);
    EXPECT_TRUE(any_holds(run.problems, "not run"));
    EXPECT_TRUE(fs::exists(folder + "/run/yosys.log"));

    const Rows pending = pending_rows(read_text_file(root + "/signoff/pending"));
    EXPECT_EQ(judge_corner("tt", run.missing, run.problems, run.map.abc_failed, pending).verdict,
              MappingVerdict::fail);
}

// Every committed library maps and times, under the committed pending list.
TEST(CheckMapping, CommittedLibrariesMapAndTime) {
    const Rows pending = pending_rows(read_text_file(root + "/signoff/pending"));
    for (const std::string corner : {"tt", "slow3s"}) {
        const std::string folder = work_folder("committed_" + corner);
        const MappingRun run =
            map_and_time(merged_library(corner, committed_cells_of(corner), folder), project_mapping_files(root),
                         folder + "/run");
        EXPECT_TRUE(run.missing.empty()) << corner;
        EXPECT_TRUE(run.problems.empty()) << corner << ": " << first_of(run.problems);
        EXPECT_TRUE(run.timed) << corner;
        EXPECT_GT(run.cells.total, 10) << corner;
        EXPECT_GT(run.path.arrival_ns, 0.1) << corner;
        EXPECT_EQ(judge_corner(corner, run.missing, run.problems, run.map.abc_failed, pending).verdict,
                  MappingVerdict::pass)
            << corner;
    }
}
