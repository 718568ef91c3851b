// ============================================================================
// test_check_tool_read.cpp : tests of the OpenSTA and Yosys read check
// ============================================================================
#include <unistd.h>

#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check/tool_read.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

const std::string root = PROJECT_ROOT;
const std::string inverter_lib = root + "/liberty/tt/sky130_fd_sc_hd__inv_1.lib";
const std::string row_count_lib = root + "/tests/cases/liberty/read_row_count.lib";
const std::string unterminated_lib = root + "/tests/cases/liberty/read_unterminated.lib";

std::string recorded(const std::string& tool, const std::string& name) {
    return read_text_file(root + "/tests/cases/" + tool + "/" + name);
}

std::string work_folder(const std::string& name) {
    return (scratch_folder("approxeffort_read") / name).string();
}

bool any_holds(const std::vector<std::string>& problems, const std::string& part) {
    for (const auto& problem : problems)
        if (problem.find(part) != std::string::npos) return true;
    return false;
}

}  // namespace

// ============================================================================
// OpenSTA judge
// ============================================================================

TEST(CheckToolRead, StaCleanLogPasses) {
    const ReadVerdict verdict = judge_sta_read("inv_1.lib", recorded("sta", "read_clean.txt"));
    EXPECT_TRUE(verdict.sta_ok);
    EXPECT_FALSE(verdict.yosys_ok);
    EXPECT_TRUE(verdict.problems.empty());
    EXPECT_EQ(verdict.file, "inv_1.lib");
}

// OpenSTA numbers its warnings, and still prints the end marker after them.
TEST(CheckToolRead, StaNumberedWarningFails) {
    const ReadVerdict verdict = judge_sta_read("row.lib", recorded("sta", "read_row_count.txt"));
    EXPECT_FALSE(verdict.sta_ok);
    ASSERT_EQ(verdict.problems.size(), 1u);
    EXPECT_NE(verdict.problems[0].find("Warning 1259"), std::string::npos);
}

TEST(CheckToolRead, StaErrorFailsWithoutMarker) {
    const ReadVerdict verdict = judge_sta_read("open.lib", recorded("sta", "read_unterminated.txt"));
    EXPECT_FALSE(verdict.sta_ok);
    EXPECT_TRUE(any_holds(verdict.problems, "syntax error"));
    EXPECT_TRUE(any_holds(verdict.problems, "no end marker"));
}

TEST(CheckToolRead, StaEmptyOrPartialLogFails) {
    EXPECT_FALSE(judge_sta_read("x.lib", "").sta_ok);
    EXPECT_FALSE(judge_sta_read("x.lib", "approxeffort read en\n").sta_ok);
    EXPECT_FALSE(judge_sta_read("x.lib", "error: lower case\napproxeffort read end\n").sta_ok);
}

// ============================================================================
// Yosys judge
// ============================================================================

TEST(CheckToolRead, YosysCleanLogPasses) {
    const ReadVerdict verdict = judge_yosys_read("inv_1.lib", recorded("yosys", "read_clean.txt"));
    EXPECT_TRUE(verdict.yosys_ok);
    EXPECT_FALSE(verdict.sta_ok);
    EXPECT_TRUE(verdict.problems.empty());
}

// Yosys reads no tables, so the short row passes it.
TEST(CheckToolRead, YosysMissesTheShortRow) {
    EXPECT_TRUE(judge_yosys_read("row.lib", recorded("yosys", "read_row_count.txt")).yosys_ok);
}

TEST(CheckToolRead, YosysErrorFails) {
    const ReadVerdict verdict = judge_yosys_read("open.lib", recorded("yosys", "read_unterminated.txt"));
    EXPECT_FALSE(verdict.yosys_ok);
    EXPECT_TRUE(any_holds(verdict.problems, "ERROR: Syntax error"));
    EXPECT_TRUE(any_holds(verdict.problems, "no end marker"));
}

// Yosys 0.69 printed no warning for any Liberty tried, so the warning and
// the replaced cell are put into the clean log here.
TEST(CheckToolRead, YosysWarningAndReplacedCellFail) {
    const std::string clean = recorded("yosys", "read_clean.txt");
    const std::string anchor = "Imported 1 cell types";
    const std::size_t at = clean.find(anchor);
    ASSERT_NE(at, std::string::npos);
    std::string warned = clean;
    warned.insert(at, "Warning: Found unsupported expression 'A&*B' in pin attribute of cell 'demo' - skipping.\n");
    EXPECT_FALSE(judge_yosys_read("x.lib", warned).yosys_ok);
    std::string replaced = clean;
    replaced.insert(at, "Replacing existing blackbox module \\demo.\n");
    EXPECT_FALSE(judge_yosys_read("x.lib", replaced).yosys_ok);
}

TEST(CheckToolRead, YosysEmptyLogFails) {
    const ReadVerdict verdict = judge_yosys_read("x.lib", "");
    EXPECT_FALSE(verdict.yosys_ok);
    EXPECT_TRUE(any_holds(verdict.problems, "no end marker"));
}

// ============================================================================
// tool runner
// ============================================================================

TEST(CheckToolRead, ExitProblems) {
    EXPECT_EQ(exit_problem("sta", 0), "");
    EXPECT_EQ(exit_problem("sta", 1), "sta: exit status 1");
    EXPECT_EQ(exit_problem("sta", 124), "sta: timed out");
    EXPECT_EQ(exit_problem("yosys", 127), "yosys: not found on PATH");
    EXPECT_EQ(exit_problem("yosys", 139), "yosys: killed by signal 11");
}

TEST(CheckToolRead, RunnerReportsMissingToolAndTimeOut) {
    std::filesystem::create_directories(work_folder("runner"));
    EXPECT_EQ(run_logged("nokit_tool_that_is_not_there", work_folder("runner") + "/missing.log"), 127);
    EXPECT_EQ(run_logged("sleep 5", work_folder("runner") + "/sleep.log", 1), 124);
    EXPECT_EQ(run_logged("echo here", work_folder("runner") + "/echo.log"), 0);
    EXPECT_EQ(read_text_file(work_folder("runner") + "/echo.log"), "here\n");
    EXPECT_EQ(shell_quote("a'b"), "'a'\\''b'");
}

// ============================================================================
// both tools on files
// ============================================================================

TEST(CheckToolRead, ReadsCommittedLibraryClean) {
    const auto verdicts = read_libraries({inverter_lib}, work_folder("clean"));
    ASSERT_EQ(verdicts.size(), 1u);
    EXPECT_TRUE(verdicts[0].sta_ok);
    EXPECT_TRUE(verdicts[0].yosys_ok);
    EXPECT_TRUE(verdicts[0].problems.empty()) << verdicts[0].problems.front();
    EXPECT_TRUE(std::filesystem::exists(work_folder("clean") + "/0_sky130_fd_sc_hd__inv_1.sta.log"));
    EXPECT_TRUE(std::filesystem::exists(work_folder("clean") + "/0_sky130_fd_sc_hd__inv_1.yosys.log"));
}

// The short row fails OpenSTA alone, the open group fails both tools.
TEST(CheckToolRead, PlantedLibrariesFail) {
    const auto verdicts = read_libraries({row_count_lib, unterminated_lib}, work_folder("planted"));
    ASSERT_EQ(verdicts.size(), 2u);
    EXPECT_FALSE(verdicts[0].sta_ok);
    EXPECT_TRUE(verdicts[0].yosys_ok);
    EXPECT_TRUE(any_holds(verdicts[0].problems, "cell_rise row has 4 columns"));
    EXPECT_FALSE(verdicts[1].sta_ok);
    EXPECT_FALSE(verdicts[1].yosys_ok);
    EXPECT_TRUE(any_holds(verdicts[1].problems, "sta: exit status 1"));
    EXPECT_TRUE(any_holds(verdicts[1].problems, "yosys: exit status 1"));
}

TEST(CheckToolRead, MissingFileFails) {
    const auto verdicts =
        read_libraries({root + "/tests/cases/liberty/nokit.lib", inverter_lib}, work_folder("missing"));
    ASSERT_EQ(verdicts.size(), 2u);
    EXPECT_FALSE(verdicts[0].sta_ok);
    EXPECT_FALSE(verdicts[0].yosys_ok);
    EXPECT_TRUE(any_holds(verdicts[0].problems, "no such file"));
    EXPECT_TRUE(verdicts[1].sta_ok && verdicts[1].yosys_ok);
}
