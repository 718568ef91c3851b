// ============================================================================
// test_cell_recognise.cpp : port classes, arcs, side states and JSON
// ============================================================================
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

#include "cell/recognise.hpp"

using namespace approxeffort;

namespace {

using Values = std::map<std::string, bool>;
using Logic = std::function<std::vector<bool>(Values&)>;

const KitPaths& kit()
{
    static const KitPaths paths = [] {
        const char* root = std::getenv("PDK_ROOT");
        return kit_paths(require_pdk_root(root), "sky130_fd_sc_hd");
    }();
    return paths;
}

TruthTable table_of(const PortClasses& ports, const Logic& logic)
{
    TruthTable table;
    table.inputs = ports.inputs;
    table.outputs = ports.outputs;
    const std::size_t width = ports.inputs.size();
    for (std::size_t row = 0; row < (std::size_t{1} << width); ++row) {
        Values values;
        for (std::size_t input = 0; input < width; ++input)
            values[ports.inputs[input]] = (row >> (width - 1 - input)) & 1u;
        table.rows.push_back(logic(values));
    }
    return table;
}

// recognition of a kit cell, with the truth table built from its known logic
Recognition kit_cell(const std::string& name, const Logic& logic)
{
    const Subcircuit cell = read_subcircuit(kit().netlist, full_cell_name(name));
    const PortClasses ports = classify_ports(cell);
    return recognise(cell.name, ports, table_of(ports, logic));
}

int state_count(const Recognition& recognition)
{
    int count = 0;
    for (const auto& group : recognition.groups)
        count += static_cast<int>(group.states.size());
    return count;
}

void expect_counts(const Recognition& recognition, int arcs, int groups, int states)
{
    EXPECT_EQ(recognition.arcs, arcs) << recognition.cell;
    EXPECT_EQ(static_cast<int>(recognition.groups.size()), groups) << recognition.cell;
    EXPECT_EQ(state_count(recognition), states) << recognition.cell;
}

Subcircuit made_up(const std::vector<std::string>& ports, const std::vector<Device>& devices)
{
    return {"cell", ports, devices};
}

Device fet(const std::string& drain, const std::string& gate, const std::string& source, const std::string& bulk)
{
    return {"X" + drain + gate + source, drain, gate, source, bulk, "sky130_fd_pr__nfet_01v8", 0.65, 0.15, Polarity::n};
}

const std::vector<std::string> supplies = {"VGND", "VNB", "VPB", "VPWR"};

}  // namespace

// ============================================================================
// port classes
// ============================================================================

TEST(CellRecognise, A21oiPorts)
{
    const PortClasses ports = classify_ports(read_subcircuit(kit().netlist, "sky130_fd_sc_hd__a21oi_1"));
    EXPECT_EQ(ports.inputs, (std::vector<std::string>{"A1", "A2", "B1"}));
    EXPECT_EQ(ports.outputs, (std::vector<std::string>{"Y"}));
    EXPECT_EQ(ports.supplies, supplies);
}

TEST(CellRecognise, FullAdderPorts)
{
    const PortClasses ports = classify_ports(read_subcircuit(kit().netlist, "sky130_fd_sc_hd__fa_1"));
    EXPECT_EQ(ports.inputs, (std::vector<std::string>{"A", "B", "CIN"}));
    EXPECT_EQ(ports.outputs, (std::vector<std::string>{"COUT", "SUM"}));
}

TEST(CellRecognise, GateAndChannelPortIsOutput)
{
    const auto cell = made_up({"A", "Y", "VGND", "VNB", "VPB", "VPWR"},
                              {fet("Y", "A", "VGND", "VNB"), fet("A", "Y", "VGND", "VNB")});
    const PortClasses ports = classify_ports(cell);
    EXPECT_EQ(ports.inputs, std::vector<std::string>{});
    EXPECT_EQ(ports.outputs, (std::vector<std::string>{"A", "Y"}));
}

TEST(CellRecognise, MissingSupplyThrows)
{
    const auto cell = made_up({"A", "Y", "VGND", "VNB", "VPWR"}, {fet("Y", "A", "VGND", "VNB")});
    expect_throw_with([&] { classify_ports(cell); }, "cell 'cell' has no supply port VPB");
}

TEST(CellRecognise, UnreachedPortThrows)
{
    const auto cell = made_up({"A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"}, {fet("Y", "A", "VGND", "VNB")});
    expect_throw_with([&] { classify_ports(cell); }, "port B reaches no device");
}

TEST(CellRecognise, BulkOnlyPortThrows)
{
    const auto cell = made_up({"A", "W", "Y", "VGND", "VNB", "VPB", "VPWR"}, {fet("Y", "A", "VGND", "W")});
    expect_throw_with([&] { classify_ports(cell); }, "port W reaches a fet bulk but no channel");
}

// ============================================================================
// arcs and side states
// ============================================================================

TEST(CellRecognise, A21oiArcsAndStates)
{
    const Recognition a21oi = kit_cell("a21oi_1", [](Values& v) {
        return std::vector<bool>{!((v["A1"] && v["A2"]) || v["B1"])};
    });
    EXPECT_EQ(a21oi.cell, "sky130_fd_sc_hd__a21oi_1");
    EXPECT_EQ(a21oi.functions.at("Y"), "!((A1&A2) | B1)");
    expect_counts(a21oi, 3, 3, 5);

    const auto& groups = a21oi.groups;
    EXPECT_EQ(groups[0].related_pin, "A1");
    EXPECT_EQ(groups[1].related_pin, "A2");
    EXPECT_EQ(groups[2].related_pin, "B1");
    for (const auto& group : groups) {
        EXPECT_EQ(group.output, "Y");
        EXPECT_EQ(group.sense, Sense::negative_unate);
        for (const auto& state : group.states)
            EXPECT_EQ(state.sense, Sense::negative_unate);
    }
    EXPECT_EQ(groups[0].states[0].inputs, (Values{{"A2", true}, {"B1", false}}));
    EXPECT_EQ(groups[1].states[0].inputs, (Values{{"A1", true}, {"B1", false}}));
    ASSERT_EQ(groups[2].states.size(), 3u);
    EXPECT_EQ(groups[2].states[0].inputs, (Values{{"A1", false}, {"A2", false}}));
    EXPECT_EQ(groups[2].states[1].inputs, (Values{{"A1", false}, {"A2", true}}));
    EXPECT_EQ(groups[2].states[2].inputs, (Values{{"A1", true}, {"A2", false}}));
}

TEST(CellRecognise, A21oiFromNgspiceRun)
{
    const Subcircuit cell = read_subcircuit(kit().netlist, "sky130_fd_sc_hd__a21oi_1");
    const PortClasses ports = classify_ports(cell);
    std::ifstream in(std::string(PROJECT_ROOT) + "/tests/cases/cell/a21oi_1_truth.txt");
    ASSERT_TRUE(in.good());
    const Recognition a21oi = recognise(cell.name, ports, read_truth_results(in, ports));
    EXPECT_EQ(a21oi.functions.at("Y"), "!((A1&A2) | B1)");
    expect_counts(a21oi, 3, 3, 5);
}

TEST(CellRecognise, MuxSelectIsBinate)
{
    const Recognition mux = kit_cell("mux2i_1", [](Values& v) {
        return std::vector<bool>{!((v["A0"] && !v["S"]) || (v["A1"] && v["S"]))};
    });
    expect_counts(mux, 3, 4, 6);

    const auto& groups = mux.groups;
    EXPECT_EQ(groups[0].related_pin, "A0");
    EXPECT_EQ(groups[0].sense, Sense::negative_unate);
    EXPECT_EQ(groups[0].states[0].inputs, (Values{{"A1", false}, {"S", false}}));
    EXPECT_EQ(groups[0].states[1].inputs, (Values{{"A1", true}, {"S", false}}));
    EXPECT_EQ(groups[1].related_pin, "A1");

    // S rising moves Y from !A0 to !A1
    EXPECT_EQ(groups[2].related_pin, "S");
    EXPECT_EQ(groups[2].sense, Sense::positive_unate);
    ASSERT_EQ(groups[2].states.size(), 1u);
    EXPECT_EQ(groups[2].states[0].inputs, (Values{{"A0", true}, {"A1", false}}));
    EXPECT_EQ(groups[3].related_pin, "S");
    EXPECT_EQ(groups[3].sense, Sense::negative_unate);
    ASSERT_EQ(groups[3].states.size(), 1u);
    EXPECT_EQ(groups[3].states[0].inputs, (Values{{"A0", false}, {"A1", true}}));
}

TEST(CellRecognise, SingleInputCells)
{
    const auto inverter = [](Values& v) { return std::vector<bool>{!v["A"]}; };
    for (const auto* name : {"inv_1", "bufinv_8"}) {
        const Recognition cell = kit_cell(name, inverter);
        expect_counts(cell, 1, 1, 1);
        EXPECT_EQ(cell.functions.at("Y"), "!A");
        EXPECT_TRUE(cell.groups[0].states[0].inputs.empty());
    }
}

TEST(CellRecognise, Nand3bCounts)
{
    const Recognition cell = kit_cell("nand3b_4", [](Values& v) {
        return std::vector<bool>{!(!v["A_N"] && v["B"] && v["C"])};
    });
    expect_counts(cell, 3, 3, 3);
    EXPECT_EQ(cell.groups[0].related_pin, "A_N");
    EXPECT_EQ(cell.groups[0].sense, Sense::positive_unate);
    EXPECT_EQ(cell.groups[1].sense, Sense::negative_unate);
}

TEST(CellRecognise, O2bb2aiCounts)
{
    const Recognition cell = kit_cell("o2bb2ai_2", [](Values& v) {
        return std::vector<bool>{!((!v["A1_N"] || !v["A2_N"]) && (v["B1"] || v["B2"]))};
    });
    expect_counts(cell, 4, 4, 12);
    EXPECT_EQ(cell.functions.at("Y"), "(A1_N&A2_N) | (!B1&!B2)");
}

TEST(CellRecognise, FullAdderCounts)
{
    const Recognition cell = kit_cell("fa_1", [](Values& v) {
        const int ones = v["A"] + v["B"] + v["CIN"];
        return std::vector<bool>{ones >= 2, ones % 2 == 1};
    });
    expect_counts(cell, 6, 9, 18);
    EXPECT_EQ(cell.functions.at("COUT"), "(A&B) | (A&CIN) | (B&CIN)");
    EXPECT_EQ(cell.groups[0].output, "COUT");
    EXPECT_EQ(cell.groups[3].output, "SUM");
    EXPECT_EQ(cell.groups[3].related_pin, "A");
    EXPECT_EQ(cell.groups[3].sense, Sense::positive_unate);
    EXPECT_EQ(cell.groups[4].related_pin, "A");
    EXPECT_EQ(cell.groups[4].sense, Sense::negative_unate);
}

TEST(CellRecognise, InputWithoutEffectHasNoArc)
{
    const PortClasses ports = {{"A", "B"}, {"Y"}, supplies};
    const Recognition cell = recognise("cell", ports, table_of(ports, [](Values& v) {
        return std::vector<bool>{!v["B"]};
    }));
    expect_counts(cell, 1, 1, 2);
    EXPECT_EQ(cell.groups[0].related_pin, "B");
}

TEST(CellRecognise, ConstantOutputThrows)
{
    const PortClasses ports = {{"A"}, {"Y"}, supplies};
    expect_throw_with([&] { recognise("cell", ports, table_of(ports, [](Values&) { return std::vector<bool>{true}; })); },
                      "output Y is constant 1");
}

TEST(CellRecognise, TablePinsMustMatchPorts)
{
    const PortClasses ports = {{"A", "B"}, {"Y"}, supplies};
    TruthTable table = table_of(ports, [](Values& v) { return std::vector<bool>{v["A"] && v["B"]}; });
    table.inputs = {"B", "A"};
    expect_throw_with([&] { recognise("cell", ports, table); }, "differ from its port classes");
}

// ============================================================================
// JSON
// ============================================================================

TEST(CellRecognise, JsonRoundTrip)
{
    const Recognition mux = kit_cell("mux2i_1", [](Values& v) {
        return std::vector<bool>{!((v["A0"] && !v["S"]) || (v["A1"] && v["S"]))};
    });
    const nlohmann::json json = to_json(mux);
    EXPECT_EQ(json["groups"][2]["sense"], "positive_unate");
    EXPECT_EQ(json["groups"][3]["states"][0]["sense"], "negative_unate");

    const Recognition back = recognition_from_json(nlohmann::json::parse(json.dump()));
    EXPECT_EQ(back.cell, mux.cell);
    EXPECT_EQ(back.ports.inputs, mux.ports.inputs);
    EXPECT_EQ(back.ports.outputs, mux.ports.outputs);
    EXPECT_EQ(back.ports.supplies, mux.ports.supplies);
    EXPECT_EQ(back.functions, mux.functions);
    EXPECT_EQ(back.arcs, mux.arcs);
    ASSERT_EQ(back.groups.size(), mux.groups.size());
    for (std::size_t index = 0; index < mux.groups.size(); ++index) {
        EXPECT_EQ(back.groups[index].related_pin, mux.groups[index].related_pin);
        EXPECT_EQ(back.groups[index].output, mux.groups[index].output);
        EXPECT_EQ(back.groups[index].sense, mux.groups[index].sense);
        ASSERT_EQ(back.groups[index].states.size(), mux.groups[index].states.size());
        for (std::size_t state = 0; state < mux.groups[index].states.size(); ++state) {
            EXPECT_EQ(back.groups[index].states[state].inputs, mux.groups[index].states[state].inputs);
            EXPECT_EQ(back.groups[index].states[state].sense, mux.groups[index].states[state].sense);
        }
    }
}

TEST(CellRecognise, GarbledJsonThrows)
{
    const nlohmann::json good = to_json(kit_cell("a21oi_1", [](Values& v) {
        return std::vector<bool>{!((v["A1"] && v["A2"]) || v["B1"])};
    }));

    auto no_groups = good;
    no_groups.erase("groups");
    expect_throw_with([&] { recognition_from_json(no_groups); }, "top level lacks key 'groups'");

    auto no_supplies = good;
    no_supplies["ports"].erase("supplies");
    expect_throw_with([&] { recognition_from_json(no_supplies); }, "ports lacks key 'supplies'");

    auto no_state_inputs = good;
    no_state_inputs["groups"][1]["states"][0].erase("inputs");
    expect_throw_with([&] { recognition_from_json(no_state_inputs); }, "group 1 state 0 lacks key 'inputs'");

    auto bad_sense = good;
    bad_sense["groups"][0]["sense"] = "non_unate";
    expect_throw_with([&] { recognition_from_json(bad_sense); }, "timing sense 'non_unate'");

    auto mixed_sense = good;
    mixed_sense["groups"][2]["states"][1]["sense"] = "positive_unate";
    expect_throw_with([&] { recognition_from_json(mixed_sense); }, "group 2 state 1 sense differs from its group");

    auto wrong_type = good;
    wrong_type["arcs"] = "three";
    expect_throw_with([&] { recognition_from_json(wrong_type); }, "key 'arcs' has the wrong type");

    auto wrong_arcs = good;
    wrong_arcs["arcs"] = 4;
    expect_throw_with([&] { recognition_from_json(wrong_arcs); }, "arcs is 4 but the groups hold 3");

    auto no_states = good;
    no_states["groups"][0]["states"] = nlohmann::json::array();
    expect_throw_with([&] { recognition_from_json(no_states); }, "group 0 needs a non-empty states array");

    expect_throw_with([] { recognition_from_json(nlohmann::json::array()); }, "top level is not an object");
}
