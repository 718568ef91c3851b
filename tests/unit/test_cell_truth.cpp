// ============================================================================
// test_cell_truth.cpp : truth deck text and ngspice result reading
// ============================================================================
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "cell/recognise.hpp"

using namespace approxeffort;

namespace {

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return require_pdk_root(root);
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string truth_template()
{
    return read_text(std::string(PROJECT_ROOT) + "/decks/truth.sp");
}

std::size_t occurrences(const std::string& text, const std::string& part)
{
    std::size_t count = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

// made-up cell with gate-only inputs and one output
Subcircuit gate_cell(int input_count)
{
    Subcircuit cell;
    cell.name = "cell";
    for (int input = 0; input < input_count; ++input) {
        const std::string name = "I" + std::to_string(input);
        cell.ports.push_back(name);
        cell.devices.push_back({"X" + name, "Y", name, "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15,
                                Polarity::n});
    }
    for (const auto* port : {"VGND", "VNB", "VPB", "VPWR", "Y"})
        cell.ports.push_back(port);
    return cell;
}

const PortClasses a21oi_ports = {{"A1", "A2", "B1"}, {"Y"}, {"VGND", "VNB", "VPB", "VPWR"}};

// ngspice-style lines of a21oi_1, one per vector
std::vector<std::string> a21oi_lines()
{
    std::vector<std::string> lines;
    for (int row = 0; row < 8; ++row) {
        const bool y = !(((row >> 2) & 1) && ((row >> 1) & 1)) && !(row & 1);
        std::string bits = {char('0' + ((row >> 2) & 1)), char('0' + ((row >> 1) & 1)), char('0' + (row & 1))};
        lines.push_back("TRUTH vector=" + bits + " Y=" + (y ? "1.8" : "4.6426E-09"));
    }
    return lines;
}

TruthTable read_lines(const std::vector<std::string>& lines, const PortClasses& ports = a21oi_ports)
{
    std::string text = "Circuit: * approxeffort truth table\n";
    for (const auto& line : lines)
        text += line + "\n";
    std::istringstream in(text);
    return read_truth_results(in, ports);
}

std::vector<std::string> completed(std::vector<std::string> lines)
{
    lines.push_back("approxeffort-complete");
    return lines;
}

// a21oi_1 lines with vector 110 carrying the given Y text
std::vector<std::string> with_y_at_110(const std::string& value)
{
    auto lines = a21oi_lines();
    lines[6] = "TRUTH vector=110 Y=" + value;
    return completed(lines);
}

}  // namespace

// ============================================================================
// deck
// ============================================================================

TEST(CellTruth, DeckForA21oi)
{
    const KitPaths kit = kit_paths(pdk_root(), "sky130_fd_sc_hd");
    const Subcircuit cell = read_subcircuit(kit.netlist, "sky130_fd_sc_hd__a21oi_1");
    const std::string deck = write_truth_deck(truth_template(), cell, classify_ports(cell), kit);

    EXPECT_EQ(deck.rfind("* approxeffort truth table sky130_fd_sc_hd__a21oi_1\n", 0), 0u);
    EXPECT_EQ(occurrences(deck, ".lib \"" + kit.models + "\" tt\n"), 1u);
    EXPECT_EQ(occurrences(deck, ".include \"" + kit.netlist + "\"\n"), 1u);
    EXPECT_EQ(occurrences(deck, ".temp 25\n"), 1u);
    EXPECT_EQ(occurrences(deck, ".option num_threads=1\n"), 1u);
    EXPECT_EQ(occurrences(deck, "Xcell A1 A2 B1 VGND VNB VPB VPWR Y sky130_fd_sc_hd__a21oi_1\n"), 1u);
    EXPECT_EQ(occurrences(deck, "Vport_VPWR VPWR 0 dc 1.8\n"), 1u);
    EXPECT_EQ(occurrences(deck, "Vport_VPB VPB 0 dc 1.8\n"), 1u);
    EXPECT_EQ(occurrences(deck, "Vport_VGND VGND 0 dc 0\n"), 1u);
    EXPECT_EQ(occurrences(deck, "Vport_VNB VNB 0 dc 0\n"), 1u);
    EXPECT_EQ(occurrences(deck, "Vport_B1 B1 0 dc 0\n"), 1u);
    EXPECT_EQ(occurrences(deck, "\nop\n"), 8u);
    EXPECT_EQ(occurrences(deck, "destroy all\nop\n"), 8u);
    EXPECT_EQ(occurrences(deck, "alter Vport_A1 dc = 1.8\nalter Vport_A2 dc = 1.8\nalter Vport_B1 dc = 0\n"), 1u);
    EXPECT_EQ(occurrences(deck, "echo \"TRUTH vector=110 Y=$&truth_0\"\n"), 1u);
    EXPECT_EQ(occurrences(deck, "echo approxeffort-complete\nquit\n.endc\n"), 1u);
    EXPECT_EQ(deck.find("{{"), std::string::npos);
}

TEST(CellTruth, DeckEchoesEveryOutput)
{
    const KitPaths kit = kit_paths(pdk_root(), "sky130_fd_sc_hd");
    const Subcircuit cell = read_subcircuit(kit.netlist, "sky130_fd_sc_hd__fa_1");
    const std::string deck = write_truth_deck(truth_template(), cell, classify_ports(cell), kit);
    EXPECT_EQ(occurrences(deck, "let truth_0 = v(COUT)\nlet truth_1 = v(SUM)\n"), 8u);
    EXPECT_EQ(occurrences(deck, "echo \"TRUTH vector=011 COUT=$&truth_0 SUM=$&truth_1\"\n"), 1u);
}

TEST(CellTruth, SixInputsWriteEveryVector)
{
    const Subcircuit cell = gate_cell(6);
    const std::string deck =
        write_truth_deck(truth_template(), cell, classify_ports(cell), kit_paths("kitroot", "sky130_fd_sc_hd"));
    EXPECT_EQ(occurrences(deck, "\nop\n"), 64u);
    EXPECT_EQ(occurrences(deck, "TRUTH vector=111111 Y="), 1u);
}

TEST(CellTruth, SevenInputsThrow)
{
    const Subcircuit cell = gate_cell(7);
    expect_throw_with(
        [&] { write_truth_deck(truth_template(), cell, classify_ports(cell), kit_paths("kitroot", "sky130_fd_sc_hd")); },
        "7 inputs, more than the 6 supported");
}

TEST(CellTruth, BadTemplatesThrow)
{
    const Subcircuit cell = gate_cell(1);
    const PortClasses ports = classify_ports(cell);
    const KitPaths kit = kit_paths("kitroot", "sky130_fd_sc_hd");
    const std::string good = truth_template();

    std::string missing = good;
    missing.replace(missing.find("{{VECTORS}}"), 11, "");
    expect_throw_with([&] { write_truth_deck(missing, cell, ports, kit); }, "lacks placeholder {{VECTORS}}");

    expect_throw_with([&] { write_truth_deck(good + "{{TITLE}}\n", cell, ports, kit); },
                      "holds placeholder {{TITLE}} more than once");
    expect_throw_with([&] { write_truth_deck(good + "{{CORNER}}\n", cell, ports, kit); },
                      "unknown placeholder near '{{CORNER}}");
}

TEST(CellTruth, MismatchedPortsThrow)
{
    const Subcircuit cell = gate_cell(2);
    const KitPaths kit = kit_paths("kitroot", "sky130_fd_sc_hd");
    PortClasses ports = classify_ports(cell);
    ports.inputs.pop_back();
    expect_throw_with([&] { write_truth_deck(truth_template(), cell, ports, kit); }, "do not match its subcircuit ports");

    Subcircuit no_input = cell;
    no_input.ports = {"VGND", "VNB", "VPB", "VPWR", "Y"};
    const PortClasses only_output = {{}, {"Y"}, {"VGND", "VNB", "VPB", "VPWR"}};
    expect_throw_with([&] { write_truth_deck(truth_template(), no_input, only_output, kit); }, "has no inputs");
}

// ============================================================================
// results
// ============================================================================

TEST(CellTruth, ReadsNgspiceRunOfA21oi)
{
    std::ifstream in(std::string(PROJECT_ROOT) + "/tests/cases/cell/a21oi_1_truth.txt");
    ASSERT_TRUE(in.good());
    const TruthTable table = read_truth_results(in, a21oi_ports);
    EXPECT_EQ(table.inputs, a21oi_ports.inputs);
    EXPECT_EQ(table.outputs, a21oi_ports.outputs);
    const std::vector<bool> expected = {true, false, true, false, true, false, false, false};
    ASSERT_EQ(table.rows.size(), 8u);
    for (std::size_t row = 0; row < 8; ++row)
        EXPECT_EQ(table.rows[row], std::vector<bool>{expected[row]}) << "row " << row;
    EXPECT_EQ(function_string(table, 0), "!((A1&A2) | B1)");
}

TEST(CellTruth, VectorOrderInFileDoesNotMatter)
{
    auto lines = a21oi_lines();
    std::reverse(lines.begin(), lines.end());
    const TruthTable table = read_lines(completed(lines));
    EXPECT_TRUE(table.rows[0][0]);
    EXPECT_FALSE(table.rows[1][0]);
    EXPECT_FALSE(table.rows[6][0]);
}

TEST(CellTruth, TwoOutputsRead)
{
    const PortClasses ports = {{"A"}, {"P", "Q"}, {"VGND", "VNB", "VPB", "VPWR"}};
    const TruthTable table =
        read_lines({"TRUTH vector=0 Q=0 P=1.8", "TRUTH vector=1 P=0.01 Q=1.79", "approxeffort-complete"}, ports);
    EXPECT_EQ(table.rows[0], (std::vector<bool>{true, false}));
    EXPECT_EQ(table.rows[1], (std::vector<bool>{false, true}));
}

TEST(CellTruth, MissingCompletionThrows)
{
    expect_throw_with([] { read_lines(a21oi_lines()); }, "lack the line approxeffort-complete");
}

TEST(CellTruth, MissingVectorThrows)
{
    auto lines = a21oi_lines();
    lines.erase(lines.begin() + 5);
    expect_throw_with([&] { read_lines(completed(lines)); }, "lack vector 101");
}

TEST(CellTruth, DuplicateVectorThrows)
{
    auto lines = a21oi_lines();
    lines.push_back(lines[2]);
    expect_throw_with([&] { read_lines(completed(lines)); }, "vector 010 appears twice");
}

TEST(CellTruth, BadVectorsThrow)
{
    expect_throw_with([] { read_lines(completed({"TRUTH vector=0101 Y=1.8"})); }, "vector must be 3 bits");
    expect_throw_with([] { read_lines(completed({"TRUTH vector=012 Y=1.8"})); }, "vector must be 3 bits");
    expect_throw_with([] { read_lines(completed({"TRUTH Y=1.8"})); }, "expected vector=<bits>");
}

TEST(CellTruth, BadOutputsThrow)
{
    auto missing = a21oi_lines();
    missing[3] = "TRUTH vector=011";
    expect_throw_with([&] { read_lines(completed(missing)); }, "output Y is missing");

    auto unknown = a21oi_lines();
    unknown[3] += " Z=1.8";
    expect_throw_with([&] { read_lines(completed(unknown)); }, "'Z=1.8' is not <output>=<volts>");

    auto twice = a21oi_lines();
    twice[3] += " Y=1.8";
    expect_throw_with([&] { read_lines(completed(twice)); }, "output Y given twice");
}

TEST(CellTruth, UnparsedVoltagesThrow)
{
    expect_throw_with([] { read_lines(with_y_at_110("abc")); }, "voltage of Y does not parse: 'abc'");
    expect_throw_with([] { read_lines(with_y_at_110("0.1V")); }, "voltage of Y does not parse: '0.1V'");
    expect_throw_with([] { read_lines(with_y_at_110("")); }, "voltage of Y does not parse: ''");
}

TEST(CellTruth, UndecidedVoltagesThrow)
{
    expect_throw_with([] { read_lines(with_y_at_110("0.95")); }, "Y = 0.95 V is undecided");
    expect_throw_with([] { read_lines(with_y_at_110("1.09")); }, "is undecided");
    expect_throw_with([] { read_lines(with_y_at_110("0.71")); }, "is undecided");
    EXPECT_TRUE(read_lines(with_y_at_110("1.11")).rows[6][0]);
    EXPECT_FALSE(read_lines(with_y_at_110("0.69")).rows[6][0]);
}

TEST(CellTruth, VoltagesBeyondRailsThrow)
{
    expect_throw_with([] { read_lines(with_y_at_110("2.01")); }, "lies outside the supply rails");
    expect_throw_with([] { read_lines(with_y_at_110("-0.21")); }, "lies outside the supply rails");
    EXPECT_TRUE(read_lines(with_y_at_110("1.99")).rows[6][0]);
    EXPECT_FALSE(read_lines(with_y_at_110("-0.19")).rows[6][0]);
}
