// ============================================================================
// test_cell_netlist.cpp : subcircuit reading from kit SPICE
// ============================================================================
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "cell/kit.hpp"
#include "cell/netlist.hpp"

using namespace approxeffort;

namespace {

std::string kit_netlist()
{
    const char* root = std::getenv("PDK_ROOT");
    return kit_paths(require_pdk_root(root), "sky130_fd_sc_hd").netlist;
}

Subcircuit parse_text(const std::string& text, const std::string& cell = "cell")
{
    std::istringstream in(text);
    return parse_subcircuit(in, cell, "case.spice");
}

const std::string header = ".subckt cell A VGND VNB VPB VPWR Y\n";
const std::string good_n = "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n";

}  // namespace

// ============================================================================
// kit cells
// ============================================================================

TEST(CellNetlist, InverterFromKit)
{
    const Subcircuit inv = read_subcircuit(kit_netlist(), "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(inv.name, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(inv.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    ASSERT_EQ(inv.devices.size(), 2u);

    const Device& n = inv.devices[0];
    EXPECT_EQ(n.name, "X0");
    EXPECT_EQ(n.drain, "VGND");
    EXPECT_EQ(n.gate, "A");
    EXPECT_EQ(n.source, "Y");
    EXPECT_EQ(n.bulk, "VNB");
    EXPECT_EQ(n.model, "sky130_fd_pr__nfet_01v8");
    EXPECT_EQ(n.polarity, Polarity::n);
    EXPECT_NEAR(n.width_um, 0.65, 1e-12);
    EXPECT_NEAR(n.length_um, 0.15, 1e-12);

    const Device& p = inv.devices[1];
    EXPECT_EQ(p.polarity, Polarity::p);
    EXPECT_EQ(p.model, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_NEAR(p.width_um, 1.0, 1e-12);
}

TEST(CellNetlist, A21oiFromKit)
{
    const Subcircuit cell = read_subcircuit(kit_netlist(), "sky130_fd_sc_hd__a21oi_1");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(cell.devices.size(), 6u);
}

// ============================================================================
// syntax
// ============================================================================

TEST(CellNetlist, ContinuationLinesJoin)
{
    const Subcircuit cell = parse_text(
        "* leading comment\n"
        ".SUBCKT cell A VGND VNB\n"
        "+ VPB VPWR\n"
        "* comment between\n"
        "+ Y\n"
        "X0 VGND A Y VNB\n"
        "+ sky130_fd_pr__special_nfet_01v8 w=420000u\n"
        "+ l=150000u\n"
        "X1 VPWR A Y VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.5 l=150n\n"
        ".ENDS\n");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_EQ(cell.devices[0].polarity, Polarity::n);
    EXPECT_NEAR(cell.devices[0].width_um, 0.42, 1e-12);
    EXPECT_NEAR(cell.devices[0].length_um, 0.15, 1e-12);
    EXPECT_EQ(cell.devices[1].polarity, Polarity::p);
    EXPECT_NEAR(cell.devices[1].width_um, 0.5, 1e-12);
    EXPECT_NEAR(cell.devices[1].length_um, 150e-9, 1e-21);
}

TEST(CellNetlist, PicksNamedCellAmongOthers)
{
    const Subcircuit cell = parse_text(
        ".subckt other A Y\nX0 Y A Y Y sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n" + header + good_n + ".ends\n");
    EXPECT_EQ(cell.devices.size(), 1u);
    EXPECT_EQ(cell.devices[0].drain, "VGND");
}

TEST(CellNetlist, WidthJustAboveZeroIsRead)
{
    const Subcircuit cell =
        parse_text(header + "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1e-3u l=150000u\n.ends\n");
    EXPECT_NEAR(cell.devices[0].width_um, 1e-9, 1e-21);
}

// ============================================================================
// refusals
// ============================================================================

TEST(CellNetlist, MissingFileThrows)
{
    expect_throw_with([] { read_subcircuit("no_such_dir/none.spice", "cell"); },
                      "cannot open SPICE netlist 'no_such_dir/none.spice'");
}

TEST(CellNetlist, MissingSubcircuitThrows)
{
    expect_throw_with([] { read_subcircuit(kit_netlist(), "sky130_fd_sc_hd__nocell_1"); },
                      "no subcircuit named 'sky130_fd_sc_hd__nocell_1'");
}

TEST(CellNetlist, MissingEndsThrows)
{
    expect_throw_with([] { parse_text(header + good_n); }, "has no .ends");
    expect_throw_with([] { parse_text(header + good_n + ".subckt next A\n.ends\n"); },
                      "has no .ends before the next .subckt at line 3");
}

TEST(CellNetlist, EmptySubcircuitThrows)
{
    expect_throw_with([] { parse_text(header + ".ends\n"); }, "holds no devices");
}

TEST(CellNetlist, GarbledDeviceLinesThrow)
{
    expect_throw_with([] { parse_text(header + "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u\n.ends\n"); },
                      "case.spice:2: 'X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u'");
    expect_throw_with([] { parse_text(header + "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=65x l=1\n.ends\n"); },
                      "value of w does not parse: '65x'");
    expect_throw_with([] { parse_text(header + "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1 l=1\n.ends\n"); },
                      "l given twice");
    expect_throw_with([] { parse_text(header + "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2\n.ends\n"); },
                      "unsupported fet parameter 'nf'");
    expect_throw_with([] { parse_text(header + "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 1\n.ends\n"); },
                      "expected name=value, got '1'");
    expect_throw_with([] { parse_text(header + "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0 l=1\n.ends\n"); },
                      "w must be positive");
    expect_throw_with([] { parse_text(header + "R0 A Y 1k\n.ends\n"); }, "only X fet instances");
    expect_throw_with([] { parse_text(header + ".param size=1\n.ends\n"); }, "unsupported statement inside a cell");
}

TEST(CellNetlist, OtherModelsThrow)
{
    expect_throw_with([] { parse_text(header + "X0 VGND A Y VNB sky130_fd_pr__res_generic_po w=1 l=1\n.ends\n"); },
                      "model 'sky130_fd_pr__res_generic_po' is not a kit nfet or pfet");
    expect_throw_with([] { parse_text(header + "XR0 VGND Y sky130_fd_pr__res_generic_po w=480000u l=45000u\n.ends\n"); },
                      "a fet needs name, drain, gate, source, bulk, model");
    expect_throw_with([] { parse_text(header + "X0 VGND A Y VNB sky130_fd_sc_hd__inv_2 w=1 l=1\n.ends\n"); },
                      "model 'sky130_fd_sc_hd__inv_2' is not a kit nfet or pfet");
}

TEST(CellNetlist, RepeatedNamesThrow)
{
    expect_throw_with([] { parse_text(".subckt cell A A Y\n" + good_n + ".ends\n"); }, "port 'A' listed twice");
    expect_throw_with([] { parse_text(header + good_n + good_n + ".ends\n"); }, "device name used twice");
}
