// ============================================================================
// test_spice_runs.cpp : make file that runs decks and keeps their exit status
// ============================================================================
#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <unistd.h>

#include "spice/cache.hpp"

using namespace approxeffort;
namespace fs = std::filesystem;

namespace {

// A build folder holding one deck from tests/cases/spice under its hash.
class RunFolder {
public:
    RunFolder(const std::string& name, const std::string& case_deck) {
        root_ = fs::temp_directory_path() / ("approxeffort-runs-" + std::to_string(getpid()) + "-" + name);
        fs::remove_all(root_);
        const std::string text = read_text(std::string(PROJECT_ROOT) + "/tests/cases/spice/" + case_deck);
        hash_ = sha256_hex(text);
        write_text(deck().string(), text);
        // The deck is older than any results file, so make would keep a stale one.
        fs::last_write_time(deck(), fs::file_time_type::clock::now() - std::chrono::hours(1));
    }
    ~RunFolder() { fs::remove_all(root_); }

    fs::path deck() const { return root_ / "decks" / (hash_ + ".sp"); }
    fs::path results() const { return root_ / "runs" / hash_ / "results.txt"; }
    fs::path exit_status() const { return root_ / "runs" / hash_ / "exit.txt"; }

    int make() const {
        const std::string command = "cd '" + std::string(PROJECT_ROOT) + "' && make -s -f mk/runs.mk BUILD='" +
                                    root_.string() + "' RUNS=" + hash_ + " > '" + root_.string() + "/make.log' 2>&1";
        return std::system(command.c_str());
    }

    std::string log() const { return read_text((root_ / "make.log").string()); }

private:
    fs::path root_;
    std::string hash_;
};

}  // namespace

TEST(SpiceRuns, FreshDeckRuns) {
    const RunFolder run("fresh", "rc_complete.sp");
    ASSERT_EQ(run.make(), 0) << run.log();
    ASSERT_TRUE(fs::exists(run.results())) << run.log();
    EXPECT_NE(read_text(run.results().string()).find("\napproxeffort-complete passes=1"), std::string::npos);
    EXPECT_EQ(read_text(run.exit_status().string()), "0\n");
}

TEST(SpiceRuns, TruncatedResultsRemovedAndRerun) {
    const RunFolder run("truncated", "rc_complete.sp");
    write_text(run.results().string(), "partial output of an earlier run\n");
    ASSERT_EQ(run.make(), 0) << run.log();
    const std::string text = read_text(run.results().string());
    EXPECT_EQ(text.find("partial output"), std::string::npos);
    EXPECT_NE(text.find("\napproxeffort-complete passes=1"), std::string::npos);
}

TEST(SpiceRuns, CompleteResultsKept) {
    const RunFolder run("complete", "rc_complete.sp");
    const std::string kept = "earlier run\napproxeffort-complete passes=1\n";
    write_text(run.results().string(), kept);
    ASSERT_EQ(run.make(), 0) << run.log();
    EXPECT_EQ(read_text(run.results().string()), kept);
}

TEST(SpiceRuns, BannerAfterCompletionKept) {
    const RunFolder run("banner", "rc_complete.sp");
    const std::string kept = "earlier run\napproxeffort-complete passes=1\nngspice-45 done\n";
    write_text(run.results().string(), kept);
    ASSERT_EQ(run.make(), 0) << run.log();
    EXPECT_EQ(read_text(run.results().string()), kept);
}

TEST(SpiceRuns, OutputAfterCompletionRerun) {
    const RunFolder run("trailing", "rc_complete.sp");
    write_text(run.results().string(), "earlier run\napproxeffort-complete passes=1\nROW pass=7 written late\n");
    ASSERT_EQ(run.make(), 0) << run.log();
    EXPECT_EQ(read_text(run.results().string()).find("written late"), std::string::npos);
}

TEST(SpiceRuns, DeckWithoutCompletionFails) {
    const RunFolder run("silent", "rc_silent.sp");
    EXPECT_NE(run.make(), 0);
    EXPECT_FALSE(fs::exists(run.results()));
    EXPECT_NE(run.log().find("no completion line"), std::string::npos) << run.log();
}

TEST(SpiceRuns, TruncatedResultsOfSilentDeckNotKept) {
    const RunFolder run("silent-truncated", "rc_silent.sp");
    write_text(run.results().string(), "partial output of an earlier run\n");
    EXPECT_NE(run.make(), 0);
    EXPECT_FALSE(fs::exists(run.results()));
}

// ============================================================================
// exit status and the completion line
// ============================================================================

TEST(SpiceRuns, LastPassAbortedFinishes) {
    // ngspice 45 exits 0 after a failed last pass and writes its row, and its
    // messages come ahead of that row.
    const RunFolder run("last-fails", "rc_last_fails.sp");
    ASSERT_EQ(run.make(), 0) << run.log();
    ASSERT_TRUE(fs::exists(run.results())) << run.log();
    EXPECT_EQ(read_text(run.exit_status().string()), "0\n");
    const std::string text = read_text(run.results().string());
    const auto first_row = text.find("\nROW pass=0 np=");
    const auto error = text.find("out of range for ln");
    const auto aborted = text.find("simulation(s) aborted");
    const auto last_row = text.find("\nROW pass=1 np=\n");
    const auto complete = text.find("\napproxeffort-complete passes=2");
    ASSERT_NE(first_row, std::string::npos) << text;
    ASSERT_NE(error, std::string::npos) << text;
    ASSERT_NE(aborted, std::string::npos) << text;
    ASSERT_NE(last_row, std::string::npos) << text;
    ASSERT_NE(complete, std::string::npos) << text;
    EXPECT_LT(first_row, error);
    EXPECT_LT(error, last_row);
    EXPECT_LT(aborted, last_row);
    EXPECT_LT(last_row, complete);
}

TEST(SpiceRuns, NonZeroExitAfterCompletionKept) {
    const RunFolder run("complete-exit", "rc_complete_exit.sp");
    ASSERT_EQ(run.make(), 0) << run.log();
    ASSERT_TRUE(fs::exists(run.results())) << run.log();
    EXPECT_NE(read_text(run.results().string()).find("\napproxeffort-complete passes=1"), std::string::npos);
    EXPECT_EQ(read_text(run.exit_status().string()), "3\n");
    EXPECT_NE(run.log().find("note: ngspice exit status 3"), std::string::npos) << run.log();
}

TEST(SpiceRuns, NonZeroExitWithoutCompletionFails) {
    const RunFolder run("silent-exit", "rc_silent_exit.sp");
    EXPECT_NE(run.make(), 0);
    EXPECT_FALSE(fs::exists(run.results()));
    EXPECT_FALSE(fs::exists(run.exit_status()));
    EXPECT_NE(run.log().find("failed: ngspice exit status 3"), std::string::npos) << run.log();
    EXPECT_NE(run.log().find("planted failure"), std::string::npos) << run.log();
}

TEST(SpiceRuns, NonZeroExitAfterLateOutputFails) {
    const RunFolder run("late-exit", "rc_late_exit.sp");
    EXPECT_NE(run.make(), 0);
    EXPECT_FALSE(fs::exists(run.results()));
    EXPECT_NE(run.log().find("failed: ngspice exit status 3"), std::string::npos) << run.log();
}

TEST(SpiceRuns, StaleExitStatusRemovedOnFailure) {
    const RunFolder run("stale-exit", "rc_silent_exit.sp");
    write_text(run.results().string(), "partial output of an earlier run\n");
    write_text(run.exit_status().string(), "0\n");
    EXPECT_NE(run.make(), 0);
    EXPECT_FALSE(fs::exists(run.results()));
    EXPECT_FALSE(fs::exists(run.exit_status()));
}
