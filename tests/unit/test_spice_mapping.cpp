// ============================================================================
// test_spice_mapping.cpp : factor alter lines and the mapping bench
// ============================================================================
#include "test_deck_context.hpp"
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <array>
#include <string>
#include <vector>

#include "cell/netlist.hpp"
#include "spice/arc_deck.hpp"
#include "spice/cache.hpp"
#include "spice/device_deck.hpp"
#include "spice/mapping_deck.hpp"

using namespace approxeffort;

namespace {

FactorTable committed_factors() {
    FactorTable table;
    table.vth_n = 0.680761;
    table.vth_p = -0.871725;
    table.range = 0.1;
    return table;
}

Device fet(const std::string& name, const std::string& source, const std::string& bulk, const std::string& model,
           double width_um, Polarity polarity) {
    Device device;
    device.name = name;
    device.drain = "Y";
    device.gate = "A";
    device.source = source;
    device.bulk = bulk;
    device.model = model;
    device.width_um = width_um;
    device.length_um = 0.15;
    device.polarity = polarity;
    return device;
}

// inv_1 written out here, so the recorded deck does not follow the kit netlist
Subcircuit inverter() {
    Subcircuit cell;
    cell.name = "sky130_fd_sc_hd__inv_1";
    cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    cell.devices = {fet("X0", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, Polarity::n),
                    fet("X1", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1.0, Polarity::p)};
    return cell;
}

// Unequal factors on every axis, and the zero point, whose pfet shift prints as -0.
ArcBench recorded_bench() {
    ArcBench bench;
    bench.cell = "sky130_fd_sc_hd__inv_1";
    bench.label = "a->y";
    bench.related_pin = "A";
    bench.output = "Y";
    bench.positive = false;
    bench.points = {FactorPoint{{1, -1, 0.5, -0.25}}, FactorPoint{{0, 0, 0, 0}}, FactorPoint{{-0.6, 0.3, -1, 1}}};
    bench.slews_ns = {0.05};
    bench.loads_pf = {0.002};
    return bench;
}

std::string project_file(const std::string& path) { return read_text(std::string(PROJECT_ROOT) + "/" + path); }

std::string mapping_deck() {
    return write_mapping_deck(project_file("decks/vth.sp"), ThresholdBench{}, committed_factors(), test_deck_context(),
                              Conditions{});
}

std::size_t count(const std::string& text, const std::string& part) {
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size())) ++found;
    return found;
}

// text of one pass, from its heading to the next heading or the completion line
std::string pass_text(const std::string& deck, int pass) {
    const std::string heading = "\n* pass " + std::to_string(pass) + " ";
    const auto begin = deck.find(heading);
    if (begin == std::string::npos) throw std::runtime_error("deck has no pass " + std::to_string(pass));
    auto end = deck.find("\n* pass ", begin + 1);
    if (end == std::string::npos) end = deck.find("\necho \"approxeffort-complete", begin);
    return deck.substr(begin, end - begin);
}

// delvto shift and mulu0 of the nfet, then of the pfet, as the deck writes them
using AlterValues = std::array<const char*, 4>;

std::string alter_lines(const AlterValues& values) {
    const std::string n = "@m.xn.msky130_fd_pr__nfet_01v8", p = "@m.xp.msky130_fd_pr__pfet_01v8_hvt";
    return "alter " + n + "[delvto] = nom_xn + " + values[0] + "\n" + "alter " + n + "[mulu0] = " + values[1] + "\n" +
           "let rbd_xn = " + n + "[delvto]\n" + "let rbm_xn = " + n + "[mulu0]\n" + "alter " + p +
           "[delvto] = nom_xp + " + values[2] + "\n" + "alter " + p + "[mulu0] = " + values[3] + "\n" +
           "let rbd_xp = " + p + "[delvto]\n" + "let rbm_xp = " + p + "[mulu0]\n";
}

std::string without_control(const std::string& deck, const char* marker) {
    std::string text = deck;
    text.replace(text.find(marker), std::string(marker).size(), "\n");
    return text;
}

}  // namespace

// ============================================================================
// arc deck bytes
// ============================================================================

// The SHA-256 of an arc deck names its run, so any byte that moves reruns
// every transient of the project.
TEST(SpiceMapping, ArcDeckMatchesRecordedText) {
    const std::string deck = write_arc_deck(project_file("decks/arc.sp"), inverter(), recorded_bench(),
                                            committed_factors(), test_deck_context(), Conditions{});
    const std::string recorded = project_file("tests/cases/spice/arc_inv_record.sp");
    EXPECT_EQ(deck, recorded);
}

// ============================================================================
// mapping bench
// ============================================================================

TEST(SpiceMapping, PassesInPlanOrder) {
    const std::string deck = mapping_deck();
    const char* headings[] = {"nominal", "x1 = +1 product", "x1 = +1 reference", "x1 = -1 product",
                              "x1 = -1 reference", "x2 = +1 product", "x2 = +1 reference", "x2 = -1 product",
                              "x2 = -1 reference", "x3 = +1 product", "x3 = +1 reference", "x3 = -1 product",
                              "x3 = -1 reference", "x4 = +1 product", "x4 = +1 reference", "x4 = -1 product",
                              "x4 = -1 reference"};
    std::size_t at = 0;
    for (int pass = 0; pass < 17; ++pass) {
        const std::string heading = "\n* pass " + std::to_string(pass) + " " + headings[pass] + "\n";
        const auto found = deck.find(heading);
        ASSERT_NE(found, std::string::npos) << heading;
        EXPECT_GT(found, at) << heading;
        at = found;
        const std::string text = pass_text(deck, pass);
        EXPECT_EQ(count(text, "\ndc vgn 0 1.8 0.0005\n"), 1u) << heading;
        EXPECT_EQ(count(text, "\ndc vgp 0 -1.8 -0.0005\n"), 1u) << heading;
        EXPECT_EQ(count(text, "\nlet idn = -(i(vdn)[length(i(vdn))-1])\n"), 1u) << heading;
        EXPECT_EQ(count(text, "\nlet idp = i(vdp)[length(i(vdp))-1]\n"), 1u) << heading;
        EXPECT_EQ(count(text, "\necho \"MAP pass=" + std::to_string(pass) + " "), 1u) << heading;
    }
    EXPECT_EQ(count(deck, "echo \"MAP "), 17u);
    EXPECT_NE(deck.find("\necho \"approxeffort-complete passes=17\"\nquit\n.endc\n.end\n"), std::string::npos);
    EXPECT_NE(deck.find("\nlet nom_xn = @m.xn.msky130_fd_pr__nfet_01v8[delvto]\n"
                        "let nom_xp = @m.xp.msky130_fd_pr__pfet_01v8_hvt[delvto]\n"),
              std::string::npos);
}

TEST(SpiceMapping, ProductPassAlterValues) {
    const std::string deck = mapping_deck();
    // The product writes the pfet shift as minus a product with a zero factor, so it prints -0.
    const AlterValues values[] = {{"0.0680761", "1", "-0", "1"},  {"-0.0680761", "1", "-0", "1"},
                                  {"0", "1", "-0.0871725", "1"},  {"0", "1", "0.0871725", "1"},
                                  {"0", "0.9", "-0", "1"},        {"0", "1.1", "-0", "1"},
                                  {"0", "1", "-0", "0.9"},        {"0", "1", "-0", "1.1"}};
    for (int k = 0; k < 8; ++k) {
        const int pass = 1 + 2 * k;
        EXPECT_NE(pass_text(deck, pass).find(alter_lines(values[k])), std::string::npos)
            << pass_text(deck, pass);
    }
}

TEST(SpiceMapping, ReferencePassLiteralValues) {
    const std::string deck = mapping_deck();
    const AlterValues values[] = {{"0.0680761", "1", "0", "1"},  {"-0.0680761", "1", "0", "1"},
                                  {"0", "1", "-0.0871725", "1"}, {"0", "1", "0.0871725", "1"},
                                  {"0", "0.9", "0", "1"},        {"0", "1.1", "0", "1"},
                                  {"0", "1", "0", "0.9"},        {"0", "1", "0", "1.1"}};
    EXPECT_NE(pass_text(deck, 0).find(alter_lines({"0", "1", "0", "1"})), std::string::npos);
    for (int k = 0; k < 8; ++k) {
        const int pass = 2 + 2 * k;
        EXPECT_NE(pass_text(deck, pass).find(alter_lines(values[k])), std::string::npos)
            << pass_text(deck, pass);
    }
}

TEST(SpiceMapping, ReferenceFollowsTheTable) {
    FactorTable table = committed_factors();
    table.vth_n = 0.5;
    table.vth_p = -0.6;
    table.range = 0.05;
    const std::string deck =
        write_mapping_deck(project_file("decks/vth.sp"), ThresholdBench{}, table, test_deck_context(), Conditions{});
    EXPECT_NE(pass_text(deck, 2).find(alter_lines({"0.025", "1", "0", "1"})), std::string::npos);
    EXPECT_NE(pass_text(deck, 6).find(alter_lines({"0", "1", "-0.03", "1"})), std::string::npos);
    EXPECT_NE(pass_text(deck, 16).find(alter_lines({"0", "1", "0", "1.05"})), std::string::npos);
}

TEST(SpiceMapping, ThresholdBenchUnchanged) {
    const std::string threshold = write_vth_deck(project_file("decks/vth.sp"), ThresholdBench{}, test_deck_context(), Conditions{});
    EXPECT_EQ(threshold, project_file("tests/cases/spice/vth_record.sp"));

    // same deck outside the control block, and its own sweep and measure lines inside
    const std::string deck = mapping_deck();
    const std::string open = "\n.control\n", close = "\n.endc\n";
    EXPECT_EQ(deck.substr(0, deck.find(open)), threshold.substr(0, threshold.find(open)));
    EXPECT_EQ(deck.substr(deck.find(close)), threshold.substr(threshold.find(close)));
    for (const char* line : {"\ndc vgn 0 1.8 0.0005\nmeas dc vthn when i(vdn)=-4.333333333e-07\n",
                             "\ndc vgp 0 -1.8 -0.0005\nmeas dc vthp when i(vdp)=6.666666667e-07\n"}) {
        EXPECT_EQ(count(threshold, line), 1u);
        EXPECT_EQ(count(deck, line), 17u);
    }
    EXPECT_EQ(deck.find("VTH device="), std::string::npos);
}

TEST(SpiceMapping, ControlBlockReplaced) {
    EXPECT_EQ(replace_control_block("a\n.control\nold\n.endc\n.end\n", "new\n"), "a\n.control\nnew\n.endc\n.end\n");
}

TEST(SpiceMapping, ControlMarkersMissingOrRepeatedThrow) {
    expect_throw_with([] { replace_control_block("a\nold\n.endc\n", "new\n"); }, "0 .control and 1 .endc");
    expect_throw_with([] { replace_control_block("a\n.control\nold\n", "new\n"); }, "1 .control and 0 .endc");
    expect_throw_with([] { replace_control_block("a\n.control\n.control\nold\n.endc\n", "new\n"); },
                      "2 .control and 1 .endc");
    expect_throw_with([] { replace_control_block("a\n.control\nold\n.endc\n.endc\n", "new\n"); },
                      "1 .control and 2 .endc");
    expect_throw_with([] { replace_control_block("a\n.endc\nold\n.control\n", "new\n"); }, "before .control");
}

TEST(SpiceMapping, TemplateWithoutMarkersThrows) {
    const std::string template_text = project_file("decks/vth.sp");
    for (const char* marker : {"\n.control\n", "\n.endc\n"})
        expect_throw_with(
            [&] {
                write_mapping_deck(without_control(template_text, marker), ThresholdBench{}, committed_factors(),
                                   test_deck_context(), Conditions{});
            },
            "not one of each");
}

TEST(SpiceMapping, TemplateWithoutSweepThrows) {
    std::string template_text = project_file("decks/vth.sp");
    const auto at = template_text.find("dc vgp ");
    template_text.erase(at, template_text.find('\n', at) + 1 - at);
    expect_throw_with(
        [&] { write_mapping_deck(template_text, ThresholdBench{}, committed_factors(), test_deck_context(), Conditions{}); },
        "3 sweep and measure lines");
}
