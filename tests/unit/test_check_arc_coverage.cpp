// ============================================================================
// test_check_arc_coverage.cpp : tests of the arc-coverage check
// ============================================================================
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "cell/recognise.hpp"
#include "check/arc_coverage.hpp"
#include "liberty/parser.hpp"

using namespace approxeffort;

namespace {

const std::string a21oi = "sky130_fd_sc_hd__a21oi_1";
const std::string mux2i = "sky130_fd_sc_hd__mux2i_1";

struct Arc {
    std::string related, output, sense;
};

using Rows = std::vector<std::pair<std::string, std::string>>;

// ----------------------------------------------------------------------------
// planted libraries
// ----------------------------------------------------------------------------

std::string cell_text(const std::string& name, const std::vector<std::string>& inputs,
                      const std::vector<std::string>& outputs, const std::vector<Arc>& arcs) {
    std::string text = "    cell (\"" + name + "\") {\n";
    for (const auto& pin : inputs) text += "        pin (\"" + pin + "\") {\n            direction : \"input\";\n        }\n";
    for (const auto& pin : outputs) {
        text += "        pin (\"" + pin + "\") {\n            direction : \"output\";\n";
        for (const auto& arc : arcs) {
            if (arc.output != pin) continue;
            text += "            timing () {\n                related_pin : \"" + arc.related + "\";\n";
            if (!arc.sense.empty()) text += "                timing_sense : \"" + arc.sense + "\";\n";
            text += "            }\n";
        }
        text += "        }\n";
    }
    return text + "    }\n";
}

std::string library_text(const std::vector<std::string>& cells) {
    std::string text = "library (\"planted\") {\n    time_unit : \"1ns\";\n";
    for (const auto& cell : cells) text += cell;
    return text + "}\n";
}

std::vector<Arc> a21oi_arcs() {
    return {{"A1", "Y", "negative_unate"}, {"A2", "Y", "negative_unate"}, {"B1", "Y", "negative_unate"}};
}

std::vector<Arc> mux2i_arcs() {
    return {{"A0", "Y", "negative_unate"},
            {"A1", "Y", "negative_unate"},
            {"S", "Y", "positive_unate"},
            {"S", "Y", "negative_unate"}};
}

std::string a21oi_cell(const std::vector<Arc>& arcs) { return cell_text(a21oi, {"A1", "A2", "B1"}, {"Y"}, arcs); }
std::string mux2i_cell(const std::vector<Arc>& arcs) { return cell_text(mux2i, {"A0", "A1", "S"}, {"Y"}, arcs); }

CoverageLibrary library(const std::string& file, const std::vector<std::string>& cells) {
    return read_coverage_library(library_text(cells), file);
}

// ----------------------------------------------------------------------------
// recognitions
// ----------------------------------------------------------------------------

TimingGroup group(const std::string& related, const std::string& output, Sense sense) {
    TimingGroup group;
    group.related_pin = related;
    group.output = output;
    group.sense = sense;
    group.states.push_back({{}, sense});
    return group;
}

Recognition a21oi_recognition() {
    Recognition recognition;
    recognition.cell = a21oi;
    recognition.ports.inputs = {"A1", "A2", "B1"};
    recognition.ports.outputs = {"Y"};
    recognition.ports.supplies = {"VPWR", "VGND", "VPB", "VNB"};
    recognition.functions["Y"] = "!((A1&A2) | B1)";
    for (const char* pin : {"A1", "A2", "B1"}) recognition.groups.push_back(group(pin, "Y", Sense::negative_unate));
    recognition.arcs = 3;
    return recognition;
}

// S is binate: one positive and one negative group
Recognition mux2i_recognition() {
    Recognition recognition;
    recognition.cell = mux2i;
    recognition.ports.inputs = {"A0", "A1", "S"};
    recognition.ports.outputs = {"Y"};
    recognition.ports.supplies = {"VPWR", "VGND", "VPB", "VNB"};
    recognition.functions["Y"] = "(!A0&!S) | (!A1&S)";
    recognition.groups = {group("A0", "Y", Sense::negative_unate), group("A1", "Y", Sense::negative_unate),
                          group("S", "Y", Sense::positive_unate), group("S", "Y", Sense::negative_unate)};
    recognition.arcs = 3;
    return recognition;
}

std::map<std::string, Recognition> recognitions() {
    return {{a21oi, a21oi_recognition()}, {mux2i, mux2i_recognition()}};
}

// both corners hold the cells
std::vector<std::string> check(const std::vector<std::string>& tt_cells, const std::vector<std::string>& slow_cells,
                               const Rows& pending = {}) {
    return arc_coverage_faults({library("tt.lib", tt_cells)}, {library("slow3s.lib", slow_cells)}, recognitions(),
                               pending);
}

bool holds(const std::vector<std::string>& faults, const std::vector<std::string>& parts) {
    for (const auto& fault : faults) {
        bool all = true;
        for (const auto& part : parts) all &= fault.find(part) != std::string::npos;
        if (all) return true;
    }
    return false;
}

std::string joined(const std::vector<std::string>& faults) {
    std::string text;
    for (const auto& fault : faults) text += fault + "\n";
    return text;
}

// A figure-giving slow3s miss row for the a21oi B1 group.
const Rows slow_miss = {{"miss:" + a21oi + ":slow3s:B1-Y:negative_unate",
                         "unseen points 1.084 of the bound (5% or 2 ps)"}};

}  // namespace

// ============================================================================
// complete cells
// ============================================================================

TEST(CheckArcCoverage, CompleteCellPasses) {
    const auto faults = check({a21oi_cell(a21oi_arcs())}, {a21oi_cell(a21oi_arcs())});
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(CheckArcCoverage, CompleteBinateCellPasses) {
    const auto faults = check({mux2i_cell(mux2i_arcs())}, {mux2i_cell(mux2i_arcs())});
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(CheckArcCoverage, CaseFileReadsBothCells) {
    const std::string path = std::string(PROJECT_ROOT) + "/tests/cases/liberty/coverage_cells.lib";
    const CoverageLibrary read = read_coverage_library(read_liberty_text(path), "coverage_cells.lib");
    EXPECT_TRUE(read.faults.empty()) << joined(read.faults);
    ASSERT_EQ(read.cells.size(), 2u);
    EXPECT_EQ(read.cells[0].arcs.size(), 3u);
    EXPECT_EQ(read.cells[1].arcs.size(), 4u);
    const auto faults = arc_coverage_faults({read}, {read}, recognitions(), {});
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

// A per-cell library and the merged one may both be given for a corner.
TEST(CheckArcCoverage, CellInTwoFilesOfOneCornerPasses) {
    const auto cell = a21oi_cell(a21oi_arcs());
    const auto faults = arc_coverage_faults({library("cell.lib", {cell}), library("merged.lib", {cell})},
                                            {library("slow3s.lib", {cell})}, recognitions(), {});
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

// ============================================================================
// arcs against recognition
// ============================================================================

TEST(CheckArcCoverage, MissingArcFails) {
    auto arcs = a21oi_arcs();
    arcs.erase(arcs.begin() + 1);
    const auto faults = check({a21oi_cell(arcs)}, {a21oi_cell(a21oi_arcs())});
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"tt.lib", a21oi, "A2-Y:negative_unate", "no timing group"})) << joined(faults);
}

TEST(CheckArcCoverage, MissingArcInSlowLibraryFails) {
    auto arcs = a21oi_arcs();
    arcs.pop_back();
    const auto faults = check({a21oi_cell(a21oi_arcs())}, {a21oi_cell(arcs)});
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"slow3s.lib", a21oi, "B1-Y:negative_unate", "no timing group"})) << joined(faults);
}

TEST(CheckArcCoverage, WrongSenseFails) {
    auto arcs = a21oi_arcs();
    arcs[0].sense = "positive_unate";
    const auto faults = check({a21oi_cell(arcs)}, {a21oi_cell(a21oi_arcs())});
    EXPECT_EQ(faults.size(), 2u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"tt.lib", "A1-Y:negative_unate", "no timing group"})) << joined(faults);
    EXPECT_TRUE(holds(faults, {"tt.lib", "A1-Y:positive_unate", "recognition gives negative_unate"}))
        << joined(faults);
}

TEST(CheckArcCoverage, NonUnateSenseFails) {
    auto arcs = mux2i_arcs();
    arcs.pop_back();
    arcs.back().sense = "non_unate";
    const auto faults = check({mux2i_cell(mux2i_arcs())}, {mux2i_cell(arcs)});
    EXPECT_TRUE(holds(faults, {"slow3s.lib", "S-Y:non_unate", "recognition gives positive_unate and negative_unate"}))
        << joined(faults);
    EXPECT_TRUE(holds(faults, {"slow3s.lib", "S-Y:positive_unate", "no timing group"})) << joined(faults);
    EXPECT_TRUE(holds(faults, {"slow3s.lib", "S-Y:negative_unate", "no timing group"})) << joined(faults);
}

TEST(CheckArcCoverage, RelatedPinNotAnInputFails) {
    auto arcs = a21oi_arcs();
    arcs.push_back({"C1", "Y", "negative_unate"});
    const auto faults = check({a21oi_cell(arcs)}, {a21oi_cell(a21oi_arcs())});
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"tt.lib", a21oi, "C1-Y:negative_unate", "not a recognised input"})) << joined(faults);
}

TEST(CheckArcCoverage, OutputAsRelatedPinFails) {
    const std::string cell = cell_text(a21oi, {"A1", "A2", "B1"}, {"Y", "X"},
                                       {{"A1", "Y", "negative_unate"},
                                        {"A2", "Y", "negative_unate"},
                                        {"B1", "Y", "negative_unate"},
                                        {"Y", "X", "positive_unate"}});
    const auto faults = check({cell}, {a21oi_cell(a21oi_arcs())});
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"tt.lib", "Y-X:positive_unate", "not a recognised input"})) << joined(faults);
}

TEST(CheckArcCoverage, TimingOnUnrecognisedOutputFails) {
    const std::string cell = cell_text(a21oi, {"A1", "A2", "B1"}, {"Y", "X"},
                                       {{"A1", "Y", "negative_unate"},
                                        {"A2", "Y", "negative_unate"},
                                        {"B1", "Y", "negative_unate"},
                                        {"A1", "X", "negative_unate"}});
    const auto faults = check({cell}, {a21oi_cell(a21oi_arcs())});
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"tt.lib", "A1-X:negative_unate", "X is not a recognised output"})) << joined(faults);
}

TEST(CheckArcCoverage, RepeatedGroupFails) {
    auto arcs = a21oi_arcs();
    arcs.push_back(arcs[2]);
    const auto faults = check({a21oi_cell(a21oi_arcs())}, {a21oi_cell(arcs)});
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"slow3s.lib", a21oi, "B1-Y:negative_unate", "appears 2 times"})) << joined(faults);
}

// Each sense of the binate pair left out in turn.
TEST(CheckArcCoverage, BinatePairWithOneSenseMissingFails) {
    for (const char* kept : {"positive_unate", "negative_unate"}) {
        std::vector<Arc> arcs;
        for (const auto& arc : mux2i_arcs())
            if (arc.related != "S" || arc.sense == kept) arcs.push_back(arc);
        const std::string missing = std::string(kept) == "positive_unate" ? "negative_unate" : "positive_unate";
        const auto faults = check({mux2i_cell(arcs)}, {mux2i_cell(mux2i_arcs())});
        ASSERT_EQ(faults.size(), 1u) << joined(faults);
        EXPECT_TRUE(holds(faults, {"tt.lib", mux2i, "S-Y:" + missing, "no timing group"})) << joined(faults);
    }
}

TEST(CheckArcCoverage, CellWithoutRecognitionFails) {
    const std::string cell = cell_text("sky130_fd_sc_hd__inv_1", {"A"}, {"Y"}, {{"A", "Y", "negative_unate"}});
    const auto faults = check({a21oi_cell(a21oi_arcs()), cell}, {a21oi_cell(a21oi_arcs()), cell});
    EXPECT_EQ(faults.size(), 2u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"tt.lib", "sky130_fd_sc_hd__inv_1", "no recognition"})) << joined(faults);
    EXPECT_TRUE(holds(faults, {"slow3s.lib", "sky130_fd_sc_hd__inv_1", "no recognition"})) << joined(faults);
}

TEST(CheckArcCoverage, EmptyCornerListFails) {
    const auto tt = library("tt.lib", {a21oi_cell(a21oi_arcs())});
    const auto no_slow = arc_coverage_faults({tt}, {}, recognitions(), slow_miss);
    EXPECT_TRUE(holds(no_slow, {"no slow3s library given"})) << joined(no_slow);
    const auto no_tt = arc_coverage_faults({}, {tt}, recognitions(), {});
    EXPECT_TRUE(holds(no_tt, {"no tt library given"})) << joined(no_tt);
}

// ============================================================================
// tt against slow3s
// ============================================================================

TEST(CheckArcCoverage, SlowLackingCellWithoutRowFails) {
    const auto faults = check({a21oi_cell(a21oi_arcs()), mux2i_cell(mux2i_arcs())}, {mux2i_cell(mux2i_arcs())});
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"tt.lib", a21oi, "in no slow3s library"})) << joined(faults);
}

// A tt miss row does not excuse a slow3s absence.
TEST(CheckArcCoverage, SlowLackingCellWithTtRowFails) {
    const Rows pending = {{"miss:" + a21oi + ":B1-Y:negative_unate", "unseen points 1.084 of the bound"}};
    const auto faults = check({a21oi_cell(a21oi_arcs()), mux2i_cell(mux2i_arcs())}, {mux2i_cell(mux2i_arcs())},
                              pending);
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {a21oi, "in no slow3s library"})) << joined(faults);
}

TEST(CheckArcCoverage, SlowLackingCellWithFigureRowPasses) {
    const auto faults = check({a21oi_cell(a21oi_arcs()), mux2i_cell(mux2i_arcs())}, {mux2i_cell(mux2i_arcs())},
                              slow_miss);
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(CheckArcCoverage, PendingRowWithoutFigureFails) {
    for (const std::string reason : {"the slow3s gate misses", "the slow3s gate of a21oi_1 misses in phase 3", ""}) {
        const Rows pending = {{"miss:" + a21oi + ":slow3s:B1-Y:negative_unate", reason}};
        const auto faults = check({a21oi_cell(a21oi_arcs()), mux2i_cell(mux2i_arcs())}, {mux2i_cell(mux2i_arcs())},
                                  pending);
        EXPECT_TRUE(holds(faults, {a21oi, "gives no measured figure"})) << reason << "\n" << joined(faults);
        EXPECT_TRUE(holds(faults, {a21oi, "in no slow3s library"})) << reason << "\n" << joined(faults);
    }
}

TEST(CheckArcCoverage, PendingRowOfUnrecognisedGroupFails) {
    const Rows pending = {{"miss:" + a21oi + ":slow3s:B1-Y:positive_unate", "unseen points 1.084 of the bound"}};
    const auto faults = check({a21oi_cell(a21oi_arcs()), mux2i_cell(mux2i_arcs())}, {mux2i_cell(mux2i_arcs())},
                              pending);
    EXPECT_TRUE(holds(faults, {a21oi, "B1-Y:positive_unate names no recognised group"})) << joined(faults);
    EXPECT_TRUE(holds(faults, {a21oi, "in no slow3s library"})) << joined(faults);
}

// A bad row beside a good one is still a fault, in either order.
TEST(CheckArcCoverage, BadRowBesideGoodRowFails) {
    const Rows bad = {{"miss:" + a21oi + ":slow3s:A1-Y:negative_unate", "misses"}};
    for (const Rows& pending : {Rows{bad[0], slow_miss[0]}, Rows{slow_miss[0], bad[0]}}) {
        const auto faults = check({a21oi_cell(a21oi_arcs()), mux2i_cell(mux2i_arcs())}, {mux2i_cell(mux2i_arcs())},
                                  pending);
        ASSERT_EQ(faults.size(), 1u) << joined(faults);
        EXPECT_TRUE(holds(faults, {"A1-Y:negative_unate gives no measured figure"})) << joined(faults);
    }
}

TEST(CheckArcCoverage, ListedCellStillInSlowFails) {
    const auto faults = check({a21oi_cell(a21oi_arcs())}, {a21oi_cell(a21oi_arcs())}, slow_miss);
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {a21oi, "in a slow3s library though signoff/pending lists"})) << joined(faults);
}

TEST(CheckArcCoverage, SlowCellAbsentFromTtFails) {
    const auto faults = check({mux2i_cell(mux2i_arcs())}, {a21oi_cell(a21oi_arcs()), mux2i_cell(mux2i_arcs())});
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_TRUE(holds(faults, {"slow3s.lib", a21oi, "in no tt library"})) << joined(faults);
}

// ============================================================================
// reading
// ============================================================================

TEST(CheckArcCoverage, GarbledLibertyFails) {
    const std::string good = library_text({a21oi_cell(a21oi_arcs())});
    const std::vector<std::pair<std::string, std::string>> cases = {
        {good.substr(0, good.size() - 3), "does not parse"},
        {"", "does not parse"},
        {"library (\"planted\") {\n    time_unit : \"1ns\"\n}\n", "does not parse"},
        {"cell (\"" + a21oi + "\") {\n}\n", "top group is cell"},
        {library_text({}), "holds no cell"},
        {library_text({a21oi_cell({{"A1", "Y", ""}})}), "timing_sense"},
        {library_text({a21oi_cell(a21oi_arcs()), a21oi_cell(a21oi_arcs())}), "appears more than once"},
    };
    for (const auto& [text, part] : cases) {
        const CoverageLibrary read = read_coverage_library(text, "garbled.lib");
        ASSERT_FALSE(read.faults.empty()) << text;
        EXPECT_NE(read.faults.front().find("garbled.lib"), std::string::npos) << read.faults.front();
        EXPECT_NE(read.faults.front().find(part), std::string::npos) << read.faults.front();
        const auto faults = arc_coverage_faults({read}, {library("slow3s.lib", {a21oi_cell(a21oi_arcs())})},
                                                recognitions(), {});
        EXPECT_FALSE(faults.empty()) << text;
    }
}

TEST(CheckArcCoverage, TimingWithoutRelatedPinFails) {
    const std::string text = library_text({"    cell (\"" + a21oi +
                                           "\") {\n        pin (\"Y\") {\n            timing () {\n"
                                           "                timing_sense : \"negative_unate\";\n            }\n"
                                           "        }\n    }\n"});
    const CoverageLibrary read = read_coverage_library(text, "garbled.lib");
    ASSERT_EQ(read.faults.size(), 1u);
    EXPECT_NE(read.faults.front().find("related_pin"), std::string::npos) << read.faults.front();
}

TEST(CheckArcCoverage, UnreadableLibraryFails) {
    const auto faults = arc_coverage_faults({unreadable_library("tt.lib", "cannot open file")},
                                            {library("slow3s.lib", {a21oi_cell(a21oi_arcs())})}, recognitions(), {});
    EXPECT_TRUE(holds(faults, {"tt.lib", "cannot be read"})) << joined(faults);
    EXPECT_TRUE(holds(faults, {"slow3s.lib", a21oi, "in no tt library"})) << joined(faults);
}

TEST(CheckArcCoverage, PendingRowsKeepKeyAndReason) {
    const auto rows = pending_rows("miss:a:slow3s:A-Y:negative_unate   shift check 0.412 of the bound\n\n"
                                   "unbuilt:check:arc_coverage\n");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].first, "miss:a:slow3s:A-Y:negative_unate");
    EXPECT_EQ(rows[0].second, "shift check 0.412 of the bound");
    EXPECT_EQ(rows[1].first, "unbuilt:check:arc_coverage");
    EXPECT_EQ(rows[1].second, "");
}

TEST(CheckArcCoverage, FigureIsADecimalNumber) {
    EXPECT_TRUE(gives_figure("unseen points 1.084 of the bound"));
    EXPECT_TRUE(gives_figure("0.5"));
    EXPECT_TRUE(gives_figure("share (0.301)"));
    EXPECT_TRUE(gives_figure("delay 12.5ps"));
    EXPECT_FALSE(gives_figure("unseen points 1 of the bound"));
    EXPECT_FALSE(gives_figure("phase 3."));
    EXPECT_FALSE(gives_figure("sky130_fd_sc_hd__a21oi_1"));
    EXPECT_FALSE(gives_figure("rev2.1"));
    EXPECT_FALSE(gives_figure(".5"));
    EXPECT_FALSE(gives_figure(""));
}
