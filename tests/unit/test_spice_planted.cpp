// ============================================================================
// test_spice_planted.cpp : real ngspice runs with a middle or last pass aborted
// ============================================================================
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <memory>
#include <stdexcept>
#include <string>
#include <unistd.h>

#include "cell/kit.hpp"
#include "cell/netlist.hpp"
#include "spice/arc_deck.hpp"
#include "spice/cache.hpp"
#include "spice/results.hpp"

using namespace approxeffort;
namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

bool mentions(const std::vector<std::string>& lines, const std::string& part) {
    return std::any_of(lines.begin(), lines.end(),
                       [&](const std::string& line) { return lower(line).find(part) != std::string::npos; });
}

// Puts one line before and one after the line that starts at occurrence nth of part.
std::string wrap_nth(const std::string& text, const std::string& part, int nth, const std::string& before,
                     const std::string& after) {
    std::size_t at = text.find(part);
    for (int i = 0; i < nth && at != std::string::npos; ++i) at = text.find(part, at + part.size());
    if (at == std::string::npos) throw std::runtime_error("deck has no occurrence " + std::to_string(nth) + " of " + part);
    const std::size_t end = text.find('\n', at + 1);
    return text.substr(0, at + 1) + before + text.substr(at + 1, end - at) + after + text.substr(end + 1);
}

// An inv_1 deck with three loads and one pass aborted, run by ngspice -b in its
// own run folder through the project's make file.
struct PlantedRun {
    fs::path folder;
    std::string log;
    std::string exit_status;
    std::string error;
    std::unique_ptr<ArcResults> results;

    void start(const std::string& name, int aborted_pass, const std::string& last_line) {
        try {
            const KitPaths kit = kit_paths(require_pdk_root(std::getenv("PDK_ROOT")), "sky130_fd_sc_hd");
            if (!fs::exists(kit.netlist) || !fs::exists(kit.models))
                throw std::runtime_error("kit files missing: " + kit.netlist + ", " + kit.models);
            const Subcircuit cell = read_subcircuit(kit.netlist, "sky130_fd_sc_hd__inv_1");
            ArcBench bench;
            bench.cell = cell.name;
            bench.label = "a->y";
            bench.related_pin = "A";
            bench.output = "Y";
            bench.positive = false;
            bench.points = {FactorPoint{{1, -1, 1, -1}}};
            bench.slews_ns = {0.01};
            bench.loads_pf = {0.0005, 0.002, 0.008};
            FactorTable factors;
            factors.vth_n = 0.68;
            factors.vth_p = -0.87;
            DeckContext context;
            context.models_lib = kit.models;
            context.netlist = kit.netlist;
            context.ngspice = "ngspice";
            context.kit_digest = "none";
            std::string deck = write_arc_deck(read_text(std::string(PROJECT_ROOT) + "/decks/arc.sp"), cell, bench,
                                              factors, context, Conditions{});

            // Test plant: ln of a negative control voltage stops one transient
            // at its operating point and leaves the other passes alone.
            const std::string plant = "vplantc plantc 0 1\nbplant plantn 0 v = ln(v(plantc))\nrplant plantn 0 1k\n";
            const auto control = deck.find("\n.control\n");
            if (control == std::string::npos) throw std::runtime_error("deck has no .control block");
            deck.insert(control + 1, plant);
            // each pass runs two transients; the plant stops the pass's first
            deck = wrap_nth(deck, "\ntran ", 2 * aborted_pass, "alter vplantc dc = -1\n", "alter vplantc dc = 1\n");
            const auto quit = deck.find("\nquit\n");
            if (quit == std::string::npos || deck.find("\nquit\n", quit + 1) != std::string::npos)
                throw std::runtime_error("deck has no single quit line");
            deck.replace(quit + 1, 4, last_line);

            folder = fs::temp_directory_path() / ("approxeffort-planted-" + name + "-" + std::to_string(getpid()));
            fs::remove_all(folder);
            const std::string hash = sha256_hex(deck);
            write_text((folder / "decks" / (hash + ".sp")).string(), deck);
            const std::string command = "cd '" + std::string(PROJECT_ROOT) + "' && make -s -f mk/runs.mk BUILD='" +
                                        folder.string() + "' RUNS=" + hash + " > '" + folder.string() +
                                        "/make.log' 2>&1";
            const int status = std::system(command.c_str());
            log = read_text((folder / "make.log").string());
            if (status != 0) throw std::runtime_error("make failed: " + log);
            exit_status = read_text((folder / "runs" / hash / "exit.txt").string());
            const std::string path = (folder / "runs" / hash / "results.txt").string();
            results = std::make_unique<ArcResults>(read_arc_results_file(path, cell, bench, factors, Conditions{}));
        } catch (const std::exception& failure) {
            error = failure.what();
        }
    }

    void finish() {
        if (!folder.empty()) fs::remove_all(folder);
        results.reset();
    }
};

}  // namespace

// ============================================================================
// one inv_1 deck, three loads, the second pass aborted
// ============================================================================

class SpicePlanted : public ::testing::Test {
protected:
    static void SetUpTestSuite() { run.start("middle", 1, "quit"); }
    static void TearDownTestSuite() { run.finish(); }

    void SetUp() override {
        ASSERT_TRUE(run.error.empty()) << run.error;
        ASSERT_TRUE(run.results);
        ASSERT_EQ(run.results->rows.size(), 3u);
        results = run.results.get();
    }

    static inline PlantedRun run;
    const ArcResults* results = nullptr;
};

TEST_F(SpicePlanted, AbortedPassRefusedOthersKept) {
    EXPECT_EQ(results->failed(), 1);

    // aborted pass
    const ArcRow& aborted = results->rows[1];
    EXPECT_FALSE(aborted.ok);
    EXPECT_NE(aborted.failure.find("transient incomplete"), std::string::npos) << aborted.failure;
    EXPECT_TRUE(mentions(aborted.messages, "simulation(s) aborted"));
    EXPECT_EQ(aborted.rise_delay_s, 0.0);
    EXPECT_EQ(aborted.fall_delay_s, 0.0);

    // passes either side
    for (int pass : {0, 2}) {
        const ArcRow& row = results->rows[pass];
        EXPECT_TRUE(row.ok) << "pass " << pass << ": " << row.failure;
        EXPECT_GT(row.rise_delay_s, 0.0);
        EXPECT_GT(row.fall_delay_s, 0.0);
        EXPECT_GT(row.rise_transition_s, 0.0);
        EXPECT_GT(row.fall_transition_s, 0.0);
        EXPECT_FALSE(mentions(row.messages, "aborted")) << "pass " << pass;
    }
    EXPECT_GT(results->rows[2].rise_delay_s, results->rows[0].rise_delay_s);
    EXPECT_GT(results->rows[2].fall_delay_s, results->rows[0].fall_delay_s);
}

TEST_F(SpicePlanted, MessagesFollowTheirPass) {
    // ngspice prints errors on stderr and echoes on stdout, so the two streams
    // must reach the results file in the order they were written.
    EXPECT_FALSE(mentions(results->rows[0].messages, "out of range for ln"));
    EXPECT_TRUE(mentions(results->rows[1].messages, "out of range for ln"));
}

// ============================================================================
// the same deck with its last pass aborted
// ============================================================================

class SpicePlantedLast : public ::testing::Test {
protected:
    // ngspice 45 exits 0 after an aborted last pass. The deck quits with status
    // 1 to stand for a run that exits non-zero after its completion line.
    static void SetUpTestSuite() { run.start("last", 2, "quit 1"); }
    static void TearDownTestSuite() { run.finish(); }

    void SetUp() override {
        ASSERT_TRUE(run.error.empty()) << run.error;
        ASSERT_TRUE(run.results);
        ASSERT_EQ(run.results->rows.size(), 3u);
        results = run.results.get();
    }

    static inline PlantedRun run;
    const ArcResults* results = nullptr;
};

TEST_F(SpicePlantedLast, LastPassRefusedOthersKept) {
    EXPECT_EQ(results->failed(), 1);

    // aborted pass
    const ArcRow& aborted = results->rows[2];
    EXPECT_FALSE(aborted.ok);
    EXPECT_EQ(aborted.pass, 2);
    EXPECT_NE(aborted.failure.find("transient incomplete"), std::string::npos) << aborted.failure;
    EXPECT_TRUE(mentions(aborted.messages, "simulation(s) aborted"));
    EXPECT_TRUE(mentions(aborted.messages, "out of range for ln"));
    EXPECT_EQ(aborted.rise_delay_s, 0.0);
    EXPECT_EQ(aborted.fall_delay_s, 0.0);

    // passes before it
    for (int pass : {0, 1}) {
        const ArcRow& row = results->rows[pass];
        EXPECT_TRUE(row.ok) << "pass " << pass << ": " << row.failure;
        EXPECT_GT(row.rise_delay_s, 0.0);
        EXPECT_GT(row.fall_delay_s, 0.0);
        EXPECT_FALSE(mentions(row.messages, "aborted")) << "pass " << pass;
        EXPECT_FALSE(mentions(row.messages, "out of range for ln")) << "pass " << pass;
    }
    EXPECT_GT(results->rows[1].rise_delay_s, results->rows[0].rise_delay_s);
}

TEST_F(SpicePlantedLast, ExitStatusKeptAsNote) {
    EXPECT_EQ(run.exit_status, "1\n");
    EXPECT_NE(run.log.find("note: ngspice exit status 1 after the completion line"), std::string::npos) << run.log;
}
