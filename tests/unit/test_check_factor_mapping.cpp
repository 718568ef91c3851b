// ============================================================================
// test_check_factor_mapping.cpp : mapping bench results and their judge
// ============================================================================
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "check/factor_mapping.hpp"
#include "spice/cache.hpp"
#include "spice/mapping_deck.hpp"

using namespace approxeffort;

namespace {

const MappingFigures nominal_nfet{0.680761, 66.489e-6, 0.0, 1.0};
const MappingFigures nominal_pfet{-0.871725, 22.5652e-6, -0.014, 1.0};

bool drives_nfet(int factor) { return factor == 1 || factor == 3; }

// A correct mapping: each reference pass moves its driven device alone, and
// the product pass equals it.
std::vector<MappingPass> good_passes() {
    std::vector<MappingPass> passes = mapping_plan();
    for (MappingPass& pass : passes) {
        pass.nfet = nominal_nfet;
        pass.pfet = nominal_pfet;
        if (pass.bench == MappingBench::nominal) continue;
        MappingFigures& driven = drives_nfet(pass.factor) ? pass.nfet : pass.pfet;
        const double threshold_step[] = {0.0689, -0.0815, 0.0052, -0.0072};
        driven.vth += pass.sign * threshold_step[pass.factor - 1];
        driven.drain_current *= 1.0 - pass.sign * 0.07;
        if (pass.factor <= 2) driven.delvto += pass.sign * (pass.factor == 1 ? 0.0680761 : -0.0871725);
        else driven.mulu0 = 1.0 - pass.sign * 0.1;
    }
    return passes;
}

MappingPass& pass_of(std::vector<MappingPass>& passes, int factor, int sign, MappingBench bench) {
    for (MappingPass& pass : passes)
        if (pass.factor == factor && pass.sign == sign && pass.bench == bench) return pass;
    throw std::runtime_error("test pass not in the plan");
}

MappingFigures& product_device(std::vector<MappingPass>& passes, int factor, int sign, bool nfet) {
    MappingPass& pass = pass_of(passes, factor, sign, MappingBench::product);
    return nfet ? pass.nfet : pass.pfet;
}

const MappingFigures& reference_device(std::vector<MappingPass>& passes, int factor, int sign, bool nfet) {
    MappingPass& pass = pass_of(passes, factor, sign, MappingBench::reference);
    return nfet ? pass.nfet : pass.pfet;
}

// ----------------------------------------------------------------------------
// log text
// ----------------------------------------------------------------------------

std::string map_line(std::size_t index, const MappingPass& pass) {
    std::ostringstream line;
    line.precision(10);
    line << "MAP pass=" << index << " factor=" << pass.factor << " sign=" << (pass.sign > 0 ? "+" : "") << pass.sign
         << " bench=" << mapping_bench_name(pass.bench) << " vthn=" << pass.nfet.vth
         << " idn=" << pass.nfet.drain_current << " delvto_n=" << pass.nfet.delvto << " mulu0_n=" << pass.nfet.mulu0
         << " vthp=" << pass.pfet.vth << " idp=" << pass.pfet.drain_current << " delvto_p=" << pass.pfet.delvto
         << " mulu0_p=" << pass.pfet.mulu0 << "\n";
    return line.str();
}

std::vector<std::string> good_lines() {
    const auto passes = good_passes();
    std::vector<std::string> lines;
    for (std::size_t i = 0; i < passes.size(); ++i) lines.push_back(map_line(i, passes[i]));
    return lines;
}

const std::string completion = "approxeffort-complete passes=17\n";

std::string joined(const std::vector<std::string>& lines, const std::string& tail = completion) {
    std::string text = "Circuit: * approxeffort device bench\n";
    for (const auto& line : lines) text += line;
    return text + tail;
}

bool ends_with(const std::string& text, const std::string& tail) {
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

std::vector<MappingPass> read_log(const std::string& text) {
    std::istringstream in(text);
    return read_mapping_results(in, "mapping.txt");
}

std::vector<MappingPass> read_case(const std::string& name) {
    std::istringstream in(read_text(std::string(PROJECT_ROOT) + "/tests/cases/spice/" + name));
    return read_mapping_results(in, name);
}

}  // namespace

// ============================================================================
// judge
// ============================================================================

TEST(CheckFactorMapping, CorrectMappingPasses) {
    const MappingVerdict verdict = judge_factor_mapping(good_passes());
    EXPECT_TRUE(verdict.pass);
    EXPECT_TRUE(verdict.failures.empty());
    ASSERT_EQ(verdict.cases.size(), 8u);
    EXPECT_NEAR(verdict.cases[0].vth_shift, 0.0689, 1e-12);
    EXPECT_NEAR(verdict.cases[0].delvto_applied, 0.0680761, 1e-12);
    EXPECT_NEAR(verdict.cases[5].mulu0_step, 0.1, 1e-12);
    EXPECT_NEAR(verdict.cases[7].current_shift_share, 0.07, 1e-12);
    const std::string report = factor_mapping_report(verdict);
    EXPECT_TRUE(ends_with(report, "\n\nFactor mapping: PASS\n")) << report;
}

TEST(CheckFactorMapping, DrivenThresholdJustInsideEitherWay) {
    for (int factor : {1, 2})
        for (double step : {0.0999e-3, -0.0999e-3}) {
            auto passes = good_passes();
            const bool nfet = drives_nfet(factor);
            product_device(passes, factor, 1, nfet).vth = reference_device(passes, factor, 1, nfet).vth + step;
            EXPECT_TRUE(judge_factor_mapping(passes).pass) << factor << " " << step;
        }
}

TEST(CheckFactorMapping, DrivenThresholdJustPastEitherWay) {
    for (int factor : {1, 2})
        for (double step : {0.1001e-3, -0.1001e-3}) {
            auto passes = good_passes();
            const bool nfet = drives_nfet(factor);
            product_device(passes, factor, -1, nfet).vth = reference_device(passes, factor, -1, nfet).vth + step;
            const MappingVerdict verdict = judge_factor_mapping(passes);
            EXPECT_FALSE(verdict.pass);
            ASSERT_EQ(verdict.failures.size(), 1u);
            EXPECT_NE(verdict.failures[0].find(std::string(nfet ? "nfet_01v8" : "pfet_01v8_hvt") + " threshold"),
                      std::string::npos)
                << verdict.failures[0];
            EXPECT_NE(verdict.failures[0].find("against the reference"), std::string::npos);
        }
}

TEST(CheckFactorMapping, DrivenCurrentJustInsideEitherWay) {
    for (int factor : {3, 4})
        for (double share : {0.000999, -0.000999}) {
            auto passes = good_passes();
            const bool nfet = drives_nfet(factor);
            product_device(passes, factor, 1, nfet).drain_current =
                reference_device(passes, factor, 1, nfet).drain_current * (1.0 + share);
            EXPECT_TRUE(judge_factor_mapping(passes).pass) << factor << " " << share;
        }
}

TEST(CheckFactorMapping, DrivenCurrentJustPastEitherWay) {
    for (int factor : {3, 4})
        for (double share : {0.001001, -0.001001}) {
            auto passes = good_passes();
            const bool nfet = drives_nfet(factor);
            product_device(passes, factor, -1, nfet).drain_current =
                reference_device(passes, factor, -1, nfet).drain_current * (1.0 + share);
            const MappingVerdict verdict = judge_factor_mapping(passes);
            EXPECT_FALSE(verdict.pass);
            ASSERT_EQ(verdict.failures.size(), 1u);
            EXPECT_NE(verdict.failures[0].find("drain current"), std::string::npos) << verdict.failures[0];
            EXPECT_NE(verdict.failures[0].find("limit 0.1%"), std::string::npos) << verdict.failures[0];
        }
}

TEST(CheckFactorMapping, OtherThresholdJustInsideAndPast) {
    // x1 leaves the pfet at nominal, x2 the nfet
    for (int factor : {1, 2})
        for (double step : {0.0999e-3, -0.0999e-3, 0.1001e-3, -0.1001e-3}) {
            auto passes = good_passes();
            const bool other_nfet = !drives_nfet(factor);
            product_device(passes, factor, 1, other_nfet).vth = (other_nfet ? nominal_nfet : nominal_pfet).vth + step;
            const MappingVerdict verdict = judge_factor_mapping(passes);
            EXPECT_EQ(verdict.pass, std::fabs(step) < 0.1e-3) << factor << " " << step;
            if (!verdict.pass) {
                EXPECT_NE(verdict.failures.at(0).find("against the nominal"), std::string::npos);
            }
        }
}

TEST(CheckFactorMapping, OtherCurrentJustInsideAndPast) {
    for (int factor : {3, 4})
        for (double share : {0.000999, -0.000999, 0.001001, -0.001001}) {
            auto passes = good_passes();
            const bool other_nfet = !drives_nfet(factor);
            product_device(passes, factor, -1, other_nfet).drain_current =
                (other_nfet ? nominal_nfet : nominal_pfet).drain_current * (1.0 + share);
            const MappingVerdict verdict = judge_factor_mapping(passes);
            EXPECT_EQ(verdict.pass, std::fabs(share) < 0.001) << factor << " " << share;
        }
}

TEST(CheckFactorMapping, SwappedMappingFailsWithValues) {
    // the nfet stays at nominal where the reference moved, and the pfet moves instead
    auto passes = good_passes();
    MappingPass& product = pass_of(passes, 1, 1, MappingBench::product);
    product.nfet = nominal_nfet;
    product.pfet.vth = nominal_pfet.vth + 0.0627;
    const MappingVerdict verdict = judge_factor_mapping(passes);
    EXPECT_FALSE(verdict.pass);
    ASSERT_EQ(verdict.failures.size(), 3u);
    EXPECT_EQ(verdict.failures[0], "x1 = +1 nfet_01v8 threshold 680.761 mV against the reference 749.661 mV, limit 0.1 mV");
    EXPECT_EQ(verdict.failures[1],
              "x1 = +1 nfet_01v8 drain current 66.489 uA against the reference 61.835 uA, limit 0.1%");
    EXPECT_EQ(verdict.failures[2],
              "x1 = +1 pfet_01v8_hvt threshold -809.025 mV against the nominal -871.725 mV, limit 0.1 mV");
    const std::string report = factor_mapping_report(verdict);
    EXPECT_NE(report.find("  " + verdict.failures[2] + "\n"), std::string::npos);
    EXPECT_TRUE(ends_with(report, "\n\nFactor mapping: FAIL\n")) << report;
}

TEST(CheckFactorMapping, ZeroReferenceCurrentFails) {
    auto passes = good_passes();
    pass_of(passes, 3, 1, MappingBench::reference).nfet.drain_current = 0.0;
    EXPECT_FALSE(judge_factor_mapping(passes).pass);
}

TEST(CheckFactorMapping, MissingPassThrows) {
    auto passes = good_passes();
    passes.erase(passes.begin() + 6);
    expect_throw_with([&] { judge_factor_mapping(passes); }, "needs 17 passes");
}

TEST(CheckFactorMapping, RepeatedPassThrows) {
    auto passes = good_passes();
    passes[6] = passes[5];
    expect_throw_with([&] { judge_factor_mapping(passes); }, "x2 = +1 product appears twice");
}

// ============================================================================
// results
// ============================================================================

TEST(CheckFactorMapping, LogReadInOrder) {
    const auto passes = read_log(joined(good_lines()));
    ASSERT_EQ(passes.size(), 17u);
    EXPECT_EQ(passes[0].bench, MappingBench::nominal);
    EXPECT_EQ(passes[16].factor, 4);
    EXPECT_EQ(passes[16].sign, -1);
    EXPECT_EQ(passes[16].bench, MappingBench::reference);
    EXPECT_DOUBLE_EQ(passes[0].pfet.delvto, -0.014);
    EXPECT_DOUBLE_EQ(passes[1].nfet.vth, 0.680761 + 0.0689);
    EXPECT_TRUE(judge_factor_mapping(passes).pass);
}

TEST(CheckFactorMapping, MissingPassLineThrows) {
    auto lines = good_lines();
    lines.erase(lines.begin() + 9);
    expect_throw_with([&] { read_log(joined(lines)); }, "pass 9 (x3 = +1 product) is missing, repeated or out of order");
}

TEST(CheckFactorMapping, MissingLastPassThrows) {
    auto lines = good_lines();
    lines.pop_back();
    expect_throw_with([&] { read_log(joined(lines)); }, "16 of the bench's 17 passes");
}

TEST(CheckFactorMapping, RepeatedPassLineThrows) {
    auto lines = good_lines();
    lines.insert(lines.begin() + 4, lines[3]);
    expect_throw_with([&] { read_log(joined(lines)); }, "pass 4 (x1 = -1 reference) is missing, repeated");
}

TEST(CheckFactorMapping, PassesOutOfOrderThrow) {
    auto lines = good_lines();
    std::swap(lines[1], lines[2]);
    expect_throw_with([&] { read_log(joined(lines)); }, "out of order");
}

TEST(CheckFactorMapping, GarbledPassLineThrows) {
    auto lines = good_lines();
    lines[5] = "MAP pass=5 factor=2 bench=product vthn=0.68\n";
    expect_throw_with([&] { read_log(joined(lines)); }, "garbled pass line");
}

TEST(CheckFactorMapping, FailedMeasureThrowsWithMessage) {
    auto lines = good_lines();
    const auto at = lines[3].find("vthp=");
    lines[3] = lines[3].substr(0, at) + "vthp= " + lines[3].substr(lines[3].find(' ', at) + 1);
    lines.insert(lines.begin() + 3, "Error: measure  vthp  when : out of interval\n");
    expect_throw_with([&] { read_log(joined(lines)); }, "no finite vthp (Error: measure  vthp");
}

TEST(CheckFactorMapping, ValueNotFiniteThrows) {
    for (const std::string bad : {"nan", "inf", "-inf", "0.68x"}) {
        auto lines = good_lines();
        const auto at = lines[7].find("idn=") + 4;
        lines[7] = lines[7].substr(0, at) + bad + lines[7].substr(lines[7].find(' ', at));
        expect_throw_with([&] { read_log(joined(lines)); }, "no finite idn");
    }
}

TEST(CheckFactorMapping, MissingCompletionLineThrows) {
    expect_throw_with([&] { read_log(joined(good_lines(), "")); }, "no completion line");
}

TEST(CheckFactorMapping, WrongCompletionCountThrows) {
    expect_throw_with([&] { read_log(joined(good_lines(), "approxeffort-complete passes=16\n")); },
                      "completion line does not match");
}

TEST(CheckFactorMapping, PassAfterCompletionThrows) {
    auto lines = good_lines();
    const std::string last = lines.back();
    lines.pop_back();
    expect_throw_with([&] { read_log(joined(lines, completion + last)); }, "after the completion line");
}

// ============================================================================
// recorded ngspice runs
// ============================================================================

TEST(CheckFactorMapping, RecordedRunPasses) {
    const MappingVerdict verdict = judge_factor_mapping(read_case("factor_mapping_pass.txt"));
    EXPECT_TRUE(verdict.pass);
    ASSERT_EQ(verdict.cases.size(), 8u);
    // x2 = +1: a delvto of -87.17 mV moves Vth,p by -81.48 mV
    EXPECT_NEAR(verdict.cases[2].delvto_applied, -0.0871725, 1e-6);
    EXPECT_NEAR(verdict.cases[2].vth_shift, -0.081476, 1e-9);
}

TEST(CheckFactorMapping, RecordedSwappedDelvtoFails) {
    const MappingVerdict verdict = judge_factor_mapping(read_case("factor_mapping_swapped.txt"));
    EXPECT_FALSE(verdict.pass);
    ASSERT_EQ(verdict.failures.size(), 16u);
    EXPECT_EQ(verdict.failures[0], "x1 = +1 nfet_01v8 threshold 680.761 mV against the reference 749.693 mV, limit 0.1 mV");
    for (const std::string& failure : verdict.failures)
        EXPECT_TRUE(failure.rfind("x1 ", 0) == 0 || failure.rfind("x2 ", 0) == 0) << failure;
}

// Recorded with parse_device reading every nfet as p and every pfet as n. The
// deck's paths stay, but each device gets the other polarity's rules, so every
// case fails on value.
TEST(CheckFactorMapping, RecordedFlippedPolarityFails) {
    const MappingVerdict verdict = judge_factor_mapping(read_case("factor_mapping_flipped.txt"));
    EXPECT_FALSE(verdict.pass);
    ASSERT_EQ(verdict.failures.size(), 32u);
    EXPECT_EQ(verdict.failures[0], "x1 = +1 nfet_01v8 threshold 680.761 mV against the reference 749.693 mV, limit 0.1 mV");
    EXPECT_EQ(verdict.failures[16],
              "x3 = +1 nfet_01v8 threshold 680.761 mV against the reference 686.006 mV, limit 0.1 mV");
    for (const MappingCase& item : verdict.cases) {
        EXPECT_GT(std::fabs(item.driven_current_share), 0.05) << mapping_case_label(item.factor, item.sign);
        EXPECT_GT(std::fabs(item.other_current_share), 0.05) << mapping_case_label(item.factor, item.sign);
    }
}
