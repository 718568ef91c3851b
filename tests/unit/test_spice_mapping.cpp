// ============================================================================
// test_spice_mapping.cpp : factor alter lines and the mapping bench
// ============================================================================
#include "test_deck_context.hpp"
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <array>
#include <cstdlib>
#include <sstream>
#include <string>
#include <vector>

#include "cell/kit.hpp"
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

// delvto shift and mulu0 of X0, then of X1, as the deck writes them
using AlterValues = std::array<const char*, 4>;

const std::string nfet_path = "@m.xdut.x0.msky130_fd_pr__nfet_01v8";
const std::string pfet_path = "@m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt";

std::string device_lines(const std::string& path, const std::string& id, const std::string& nominal,
                         const char* shift, const char* mulu0) {
    return "alter " + path + "[delvto] = " + nominal + id + " + " + shift + "\n" + "alter " + path +
           "[mulu0] = " + mulu0 + "\n" + "let rbd_" + id + " = " + path + "[delvto]\n" + "let rbm_" + id + " = " +
           path + "[mulu0]\n";
}

// Product passes start from the product's nom_ID, reference passes from their own ref_ID.
std::string alter_lines(const AlterValues& values, const std::string& nominal,
                        const std::string& first = nfet_path, const std::string& second = pfet_path) {
    return device_lines(first, "x0", nominal, values[0], values[1]) +
           device_lines(second, "x1", nominal, values[2], values[3]);
}

std::string product_lines(const AlterValues& values) { return alter_lines(values, "nom_"); }
std::string reference_lines(const AlterValues& values) { return alter_lines(values, "ref_"); }

Subcircuit parse_text(const std::string& text) {
    std::istringstream in(text);
    return parse_subcircuit(in, mapping_bench_cell, "bench.spice");
}

// the bench cell and its instance, as they stand in place of the xn line
const std::string bench_cell_text = ".subckt approxeffort_factor_bench DN GN DP GP\n"
                                    "X0 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                                    "X1 DP GP 0 0 sky130_fd_pr__pfet_01v8_hvt w=1000000u l=150000u\n"
                                    ".ends\n"
                                    "xdut dn gn dp gp approxeffort_factor_bench\n";

const std::string threshold_nfet_line = "xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
const std::string threshold_pfet_line = "xp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("test text has no '" + from + "'");
    return text.replace(at, from.size(), to);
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
    EXPECT_NE(deck.find("\nlet nom_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]\n"
                        "let nmu_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[mulu0]\n"
                        "echo \"NOM x0 n delvto=$&nom_x0 mulu0=$&nmu_x0\"\n"
                        "let nom_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]\n"
                        "let nmu_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[mulu0]\n"
                        "echo \"NOM x1 p delvto=$&nom_x1 mulu0=$&nmu_x1\"\n"
                        "* the same, read by the reference\n"
                        "let ref_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]\n"
                        "let ref_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]\n\n"
                        "* pass 0 nominal\n"),
              std::string::npos);
    EXPECT_NE(pass_text(deck, 5).find("echo \"MAP pass=5 factor=2 sign=+1 bench=product vthn=$pass_vthn idn=$pass_idn "
                                      "delvto_n=$&rbd_x0 mulu0_n=$&rbm_x0 vthp=$&vthp idp=$&idp delvto_p=$&rbd_x1 "
                                      "mulu0_p=$&rbm_x1\"\n"),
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
        EXPECT_NE(pass_text(deck, pass).find(product_lines(values[k])), std::string::npos)
            << pass_text(deck, pass);
    }
}

TEST(SpiceMapping, ReferencePassLiteralValues) {
    const std::string deck = mapping_deck();
    const AlterValues values[] = {{"0.0680761", "1", "0", "1"},  {"-0.0680761", "1", "0", "1"},
                                  {"0", "1", "-0.0871725", "1"}, {"0", "1", "0.0871725", "1"},
                                  {"0", "0.9", "0", "1"},        {"0", "1.1", "0", "1"},
                                  {"0", "1", "0", "0.9"},        {"0", "1", "0", "1.1"}};
    EXPECT_NE(pass_text(deck, 0).find(reference_lines({"0", "1", "0", "1"})), std::string::npos);
    for (int k = 0; k < 8; ++k) {
        const int pass = 2 + 2 * k;
        EXPECT_NE(pass_text(deck, pass).find(reference_lines(values[k])), std::string::npos)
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
    EXPECT_NE(pass_text(deck, 2).find(reference_lines({"0.025", "1", "0", "1"})), std::string::npos);
    EXPECT_NE(pass_text(deck, 6).find(reference_lines({"0", "1", "-0.03", "1"})), std::string::npos);
    EXPECT_NE(pass_text(deck, 16).find(reference_lines({"0", "1", "0", "1.05"})), std::string::npos);
}

TEST(SpiceMapping, ThresholdBenchUnchanged) {
    const std::string threshold = write_vth_deck(project_file("decks/vth.sp"), ThresholdBench{}, test_deck_context(), Conditions{});
    EXPECT_EQ(threshold, project_file("tests/cases/spice/vth_record.sp"));

    // same deck outside the control block but for the bench cell, and its own
    // sweep and measure lines inside
    const std::string deck = mapping_deck();
    const std::string open = "\n.control\n", close = "\n.endc\n";
    const std::string devices = replaced(replaced(threshold.substr(0, threshold.find(open)), threshold_nfet_line,
                                                  bench_cell_text),
                                         threshold_pfet_line, "");
    EXPECT_EQ(deck.substr(0, deck.find(open)), devices);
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

// ============================================================================
// bench cell
// ============================================================================

TEST(SpiceMapping, BenchCellInKitForm) {
    EXPECT_EQ(mapping_bench_netlist(ThresholdBench{}) + "xdut dn gn dp gp approxeffort_factor_bench\n",
              bench_cell_text);
    const Subcircuit cell = parse_text(mapping_bench_netlist(ThresholdBench{}));
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"DN", "GN", "DP", "GP"}));
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_EQ(cell.devices[0].polarity, Polarity::n);
    EXPECT_EQ(cell.devices[1].polarity, Polarity::p);
    EXPECT_NEAR(cell.devices[0].width_um, 0.65, 1e-12);
    EXPECT_NEAR(cell.devices[1].width_um, 1.0, 1e-12);
    EXPECT_NEAR(cell.devices[0].length_um, 0.15, 1e-12);
    EXPECT_NEAR(cell.devices[1].length_um, 0.15, 1e-12);
}

// The bench devices are inv_1's, so the reader must give both the same sizes and polarities.
TEST(SpiceMapping, BenchCellReadsLikeKitInverter) {
    const std::string netlist = kit_paths(require_pdk_root(std::getenv("PDK_ROOT")), "sky130_fd_sc_hd").netlist;
    const Subcircuit kit = read_subcircuit(netlist, "sky130_fd_sc_hd__inv_1");
    const Subcircuit bench = parse_text(mapping_bench_netlist(ThresholdBench{}));
    ASSERT_EQ(kit.devices.size(), bench.devices.size());
    for (std::size_t i = 0; i < kit.devices.size(); ++i) {
        EXPECT_EQ(bench.devices[i].model, kit.devices[i].model);
        EXPECT_EQ(bench.devices[i].polarity, kit.devices[i].polarity);
        EXPECT_DOUBLE_EQ(bench.devices[i].width_um, kit.devices[i].width_um);
        EXPECT_DOUBLE_EQ(bench.devices[i].length_um, kit.devices[i].length_um);
    }
}

TEST(SpiceMapping, BenchCellFollowsBenchSizes) {
    ThresholdBench bench;
    bench.pfet_width_um = 2.0;
    bench.nfet_length_um = 0.18;
    EXPECT_NE(mapping_bench_netlist(bench).find("\nX0 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=180000u\n"
                                                "X1 DP GP 0 0 sky130_fd_pr__pfet_01v8_hvt w=2000000u l=150000u\n"),
              std::string::npos);
    const std::string deck =
        write_mapping_deck(project_file("decks/vth.sp"), bench, committed_factors(), test_deck_context(), Conditions{});
    EXPECT_NE(deck.find("w=2000000u l=150000u\n.ends\nxdut "), std::string::npos);
}

// ============================================================================
// product pass through the cell reader
// ============================================================================

TEST(SpiceMapping, ProductPassIsTheArcDeckCode) {
    const Subcircuit cell = parse_text(mapping_bench_netlist(ThresholdBench{}));
    const std::string deck = mapping_deck();
    for (int k = 0; k < 8; ++k) {
        const int factor = 1 + k / 2, sign = k % 2 == 0 ? 1 : -1;
        FactorPoint point;
        point.coded[static_cast<std::size_t>(factor - 1)] = sign;
        const std::string lines = product_pass_lines(cell, committed_factors(), factor, sign);
        EXPECT_EQ(lines, device_alter_lines(cell, committed_factors(), point));
        EXPECT_NE(pass_text(deck, 1 + 2 * k).find(lines), std::string::npos) << factor << " " << sign;
    }
}

// Swapped model names must swap the rules, because the reader decides each polarity.
TEST(SpiceMapping, ProductPassFollowsReaderPolarity) {
    const std::string swapped = ".subckt approxeffort_factor_bench DN GN DP GP\n"
                                "X0 DN GN 0 0 sky130_fd_pr__pfet_01v8_hvt w=650000u l=150000u\n"
                                "X1 DP GP 0 0 sky130_fd_pr__nfet_01v8 w=1000000u l=150000u\n"
                                ".ends\n";
    const Subcircuit cell = parse_text(swapped);
    const std::string first = "@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt";
    const std::string second = "@m.xdut.x1.msky130_fd_pr__nfet_01v8";
    const FactorTable table = committed_factors();
    EXPECT_EQ(product_pass_lines(cell, table, 1, 1), alter_lines({"-0", "1", "0.0680761", "1"}, "nom_", first, second));
    EXPECT_EQ(product_pass_lines(cell, table, 2, 1), alter_lines({"-0.0871725", "1", "0", "1"}, "nom_", first, second));
    EXPECT_EQ(product_pass_lines(cell, table, 3, -1), alter_lines({"-0", "1", "0", "1.1"}, "nom_", first, second));
    EXPECT_EQ(product_pass_lines(cell, table, 4, -1), alter_lines({"-0", "1.1", "0", "1"}, "nom_", first, second));
}

// A reader that flips the polarity keeps every path but swaps the rules.
TEST(SpiceMapping, ProductPassFollowsDevicePolarity) {
    Subcircuit cell = parse_text(mapping_bench_netlist(ThresholdBench{}));
    const FactorTable table = committed_factors();
    EXPECT_EQ(product_pass_lines(cell, table, 1, 1), product_lines({"0.0680761", "1", "-0", "1"}));
    for (Device& device : cell.devices) device.polarity = device.polarity == Polarity::n ? Polarity::p : Polarity::n;
    EXPECT_EQ(product_pass_lines(cell, table, 1, 1), product_lines({"-0", "1", "0.0680761", "1"}));
    EXPECT_EQ(product_pass_lines(cell, table, 3, 1), product_lines({"-0", "1", "0", "0.9"}));
}

TEST(SpiceMapping, ProductPassOutsideThePlanThrows) {
    const Subcircuit cell = parse_text(mapping_bench_netlist(ThresholdBench{}));
    for (const auto& [factor, sign] : {std::pair{0, 1}, std::pair{5, 1}, std::pair{1, 0}, std::pair{2, 2}})
        expect_throw_with([&] { product_pass_lines(cell, committed_factors(), factor, sign); },
                          "factor of 1 to 4 at +1 or -1");
}

TEST(SpiceMapping, ThresholdDeviceLineChangedThrows) {
    const std::string template_text = project_file("decks/vth.sp");
    struct Change {
        const char *from, *to, *rendered;
    };
    const Change changes[] = {
        {"sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt ",
         "xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15"},
        {"xp dp gp ", "xp gp dp ", "xp gp dp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"},
        {"w={{WN}} l={{LN}}", "w={{WN}} l={{LN}} m=2", "xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2"}};
    for (const Change& change : changes)
        expect_throw_with(
            [&] {
                write_mapping_deck(replaced(template_text, change.from, change.to), ThresholdBench{},
                                   committed_factors(), test_deck_context(), Conditions{});
            },
            std::string("places an instance the mapping bench does not know: ") + change.rendered);
}

TEST(SpiceMapping, ThresholdDeviceLineMissingThrows) {
    const std::string template_text =
        replaced(project_file("decks/vth.sp"), "xp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w={{WP}} l={{LP}}\n",
                 "* xp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w={{WP}} l={{LP}}\n");
    expect_throw_with(
        [&] {
            write_mapping_deck(template_text, ThresholdBench{}, committed_factors(), test_deck_context(), Conditions{});
        },
        "has 0 lines 'xp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15', not one");
}

TEST(SpiceMapping, ThresholdDeviceLineRepeatedThrows) {
    const std::string template_text = project_file("decks/vth.sp");
    const std::string line = "xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={{WN}} l={{LN}}\n";
    expect_throw_with(
        [&] {
            write_mapping_deck(replaced(template_text, line, line + line), ThresholdBench{}, committed_factors(),
                               test_deck_context(), Conditions{});
        },
        "has 2 lines 'xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15', not one");
}

TEST(SpiceMapping, ThresholdExtraInstanceThrows) {
    const std::string template_text = replaced(project_file("decks/vth.sp"), "vgp gp 0 0\n",
                                               "vgp gp 0 0\nxq dp gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15\n");
    expect_throw_with(
        [&] {
            write_mapping_deck(template_text, ThresholdBench{}, committed_factors(), test_deck_context(), Conditions{});
        },
        "places an instance the mapping bench does not know: xq ");
}
