// ============================================================================
// test_liberty_writer.cpp : Liberty writer and tool acceptance tests
// ============================================================================
#include "test_support.hpp"
#include "liberty/header.hpp"
#include "liberty/merge.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>

#include <unistd.h>

using namespace approxeffort;

namespace {

std::string kit_liberty() {
    const char* root = std::getenv("PDK_ROOT");
    const std::string path = std::string(require_pdk_root(root)) +
                             "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    if (!std::filesystem::exists(path)) {
        throw std::runtime_error("kit Liberty file is missing: " + path);
    }
    return path;
}

const LibraryHeader& kit_header() {
    static const LibraryHeader header = read_header(kit_liberty());
    return header;
}

template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// 8x9 table whose corners all differ; offset tells tables apart
Table sample_table(double offset) {
    Table table;
    table.index_1_ns = {0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5};
    table.index_2_pf = {0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128};
    for (std::size_t slew = 0; slew < 8; ++slew) {
        std::vector<double> row;
        for (std::size_t load = 0; load < 9; ++load) {
            row.push_back(offset + 0.1 * slew + 0.013 * load + 0.0007 * slew * load);
        }
        table.values_ns.push_back(row);
    }
    return table;
}

TimingArc sample_arc(const std::string& pin, double offset) {
    return {pin, "negative_unate", sample_table(offset), sample_table(offset + 0.001),
            sample_table(offset + 0.002), sample_table(offset + 0.003)};
}

CellModel sample_cell(const std::string& name) {
    CellModel cell;
    cell.name = name;
    cell.area_um2 = 3.7536;
    cell.inputs = {{"A", Capacitance::femtofarads(2.39), Capacitance::femtofarads(2.21)},
                   {"B", Capacitance::femtofarads(2.47), Capacitance::femtofarads(2.33)}};
    cell.outputs = {{"Y", "!(A&B)", {sample_arc("A", 0.01), sample_arc("B", 0.02)}}};
    return cell;
}

LibraryInfo sample_info() {
    return {"approxeffort_tt_pt0", {"approxeffort characterisation", "factor point tt 0 0 0 0"}};
}

const LibertyGroup& only_group(const LibertyGroup& parent, const std::string& type, const std::string& name) {
    for (const LibertyGroup* group : find_groups(parent, type)) {
        if (!group->args.empty() && group->args.front() == name) {
            return *group;
        }
    }
    throw std::runtime_error(type + " " + name + " not found");
}

void expect_table(const LibertyGroup& group, const Table& table, double time_scale, double load_scale) {
    const auto index_1 = parse_liberty_list(complex_args(group, "index_1").at(0), "index_1");
    const auto index_2 = parse_liberty_list(complex_args(group, "index_2").at(0), "index_2");
    ASSERT_EQ(index_1.size(), table.index_1_ns.size());
    ASSERT_EQ(index_2.size(), table.index_2_pf.size());
    for (std::size_t i = 0; i < index_1.size(); ++i) {
        EXPECT_NEAR(index_1[i] * time_scale, table.index_1_ns[i], 1e-12);
    }
    for (std::size_t i = 0; i < index_2.size(); ++i) {
        EXPECT_NEAR(index_2[i] * load_scale, table.index_2_pf[i], 1e-12);
    }
    const auto& rows = complex_args(group, "values");
    ASSERT_EQ(rows.size(), table.values_ns.size());
    for (std::size_t slew = 0; slew < rows.size(); ++slew) {
        const auto row = parse_liberty_list(rows[slew], "values");
        ASSERT_EQ(row.size(), table.values_ns[slew].size());
        for (std::size_t load = 0; load < row.size(); ++load) {
            EXPECT_NEAR(row[load] * time_scale, table.values_ns[slew][load], 1e-11);
        }
    }
}

double number_of(const LibertyGroup& group, const std::string& name) {
    return parse_liberty_number(simple_value(group, name), name);
}

}  // namespace

// ----------------------------------------------------------------------------
// Round trip
// ----------------------------------------------------------------------------

TEST(LibertyWriter, SampleTableCornersDiffer) {
    const Table table = sample_table(0.01);
    const double corners[] = {table.values_ns.front().front(), table.values_ns.front().back(),
                              table.values_ns.back().front(), table.values_ns.back().back()};
    for (std::size_t i = 0; i < 4; ++i) {
        for (std::size_t j = i + 1; j < 4; ++j) {
            EXPECT_NE(corners[i], corners[j]);
        }
    }
}

TEST(LibertyWriter, RoundTripKeepsHeaderAndCell) {
    const CellModel cell = sample_cell("sky130_fd_sc_hd__nand2_1");
    const std::string text = write_library(kit_header(), sample_info(), {cell});
    EXPECT_EQ(text.rfind("/*", 0), 0u);
    EXPECT_NE(text.find("factor point tt 0 0 0 0"), std::string::npos);

    const LibertyGroup library = parse_liberty(text, "written");
    EXPECT_EQ(library.args.at(0), "approxeffort_tt_pt0");
    EXPECT_EQ(simple_value(library, "time_unit"), "1ns");
    EXPECT_DOUBLE_EQ(number_of(library, "slew_lower_threshold_pct_fall"), 20.0);
    EXPECT_EQ(simple_value(library, "default_operating_conditions"), "tt_025C_1v80");
    EXPECT_EQ(find_groups(library, "normalized_driver_waveform").size(), 1u);

    const LibertyGroup& shape = only_group(library, "lu_table_template", "delay_template_8x9");
    EXPECT_EQ(simple_value(shape, "variable_1"), "input_net_transition");
    EXPECT_EQ(simple_value(shape, "variable_2"), "total_output_net_capacitance");

    const LibertyGroup& written = only_group(library, "cell", cell.name);
    EXPECT_NEAR(number_of(written, "area"), 3.7536, 1e-12);
    EXPECT_EQ(find_groups(written, "pg_pin").size(), 4u);
    EXPECT_EQ(simple_value(only_group(written, "pg_pin", "VPWR"), "pg_type"), "primary_power");
    EXPECT_EQ(simple_value(only_group(written, "pg_pin", "VNB"), "pg_type"), "pwell");
}

TEST(LibertyWriter, RoundTripKeepsPins) {
    const CellModel cell = sample_cell("sky130_fd_sc_hd__nand2_1");
    const LibertyGroup library = parse_liberty(write_library(kit_header(), sample_info(), {cell}), "written");
    const LibertyGroup& written = only_group(library, "cell", cell.name);

    const LibertyGroup& pin_b = only_group(written, "pin", "B");
    EXPECT_EQ(simple_value(pin_b, "direction"), "input");
    EXPECT_NEAR(number_of(pin_b, "rise_capacitance"), 0.00247, 1e-15);
    EXPECT_NEAR(number_of(pin_b, "fall_capacitance"), 0.00233, 1e-15);
    EXPECT_NEAR(number_of(pin_b, "capacitance"), 0.0024, 1e-15);
    EXPECT_EQ(simple_value(pin_b, "related_power_pin"), "VPWR");

    const LibertyGroup& pin_y = only_group(written, "pin", "Y");
    EXPECT_EQ(simple_value(pin_y, "direction"), "output");
    EXPECT_EQ(simple_value(pin_y, "function"), "!(A&B)");
    const auto timings = find_groups(pin_y, "timing");
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_EQ(simple_value(*timings[1], "related_pin"), "B");
    EXPECT_EQ(simple_value(*timings[1], "timing_sense"), "negative_unate");
    EXPECT_EQ(simple_value(*timings[1], "timing_type"), "combinational");
}

TEST(LibertyWriter, RoundTripKeepsEveryTable) {
    const CellModel cell = sample_cell("sky130_fd_sc_hd__nand2_1");
    const LibertyGroup library = parse_liberty(write_library(kit_header(), sample_info(), {cell}), "written");
    const auto timings = find_groups(only_group(only_group(library, "cell", cell.name), "pin", "Y"), "timing");
    ASSERT_EQ(timings.size(), 2u);
    for (std::size_t arc = 0; arc < 2; ++arc) {
        const TimingArc& expected = cell.outputs[0].arcs[arc];
        for (const auto& [kind, table] : {std::make_pair("cell_rise", &expected.cell_rise),
                                          std::make_pair("cell_fall", &expected.cell_fall),
                                          std::make_pair("rise_transition", &expected.rise_transition),
                                          std::make_pair("fall_transition", &expected.fall_transition)}) {
            const auto groups = find_groups(*timings[arc], kind);
            ASSERT_EQ(groups.size(), 1u) << kind;
            EXPECT_EQ(groups[0]->args.at(0), "delay_template_8x9");
            expect_table(*groups[0], *table, 1.0, 1.0);
        }
    }
}

TEST(LibertyWriter, OtherUnitsAreScaled) {
    LibraryHeader header = kit_header();
    header.time_unit = "1ps";
    header.capacitive_load_unit = {1.0, "ff"};
    const CellModel cell = sample_cell("demo_nand2");
    const LibertyGroup library = parse_liberty(write_library(header, sample_info(), {cell}), "written");
    const LibertyGroup& written = only_group(library, "cell", cell.name);
    EXPECT_NEAR(number_of(only_group(written, "pin", "A"), "rise_capacitance"), 2.39, 1e-12);

    const auto timings = find_groups(only_group(written, "pin", "Y"), "timing");
    expect_table(*find_groups(*timings[0], "cell_rise")[0], cell.outputs[0].arcs[0].cell_rise, 1e-3, 1e-3);
}

TEST(LibertyWriter, TemplatePerTableSize) {
    CellModel cell = sample_cell("demo_nand2");
    Table small;
    small.index_1_ns = {0.01, 0.1};
    small.index_2_pf = {0.001, 0.01, 0.1};
    small.values_ns = {{0.01, 0.02, 0.03}, {0.04, 0.05, 0.06}};
    cell.outputs[0].arcs[1].cell_fall = small;
    const LibertyGroup library = parse_liberty(write_library(kit_header(), sample_info(), {cell}), "written");
    EXPECT_EQ(find_groups(library, "lu_table_template").size(), 3u);
    const LibertyGroup& shape = only_group(library, "lu_table_template", "delay_template_2x3");
    EXPECT_EQ(complex_args(shape, "index_2").at(0), "1, 2, 3");
}

TEST(LibertyWriter, NegativeDelayIsAccepted) {
    CellModel cell = sample_cell("demo_nand2");
    cell.outputs[0].arcs[0].cell_fall.values_ns[7][0] = -0.004;
    EXPECT_NO_THROW(write_library(kit_header(), sample_info(), {cell}));
}

// ----------------------------------------------------------------------------
// Validation
// ----------------------------------------------------------------------------

TEST(LibertyWriter, TableShapeMismatchThrows) {
    CellModel rows = sample_cell("demo_nand2");
    rows.outputs[0].arcs[0].cell_rise.values_ns.pop_back();
    EXPECT_NE(error_of([&] { write_library(kit_header(), sample_info(), {rows}); }).find("7 rows for 8"),
              std::string::npos);

    CellModel columns = sample_cell("demo_nand2");
    columns.outputs[0].arcs[1].fall_transition.values_ns[3].push_back(0.5);
    EXPECT_NE(error_of([&] { write_library(kit_header(), sample_info(), {columns}); }).find("row of 10"),
              std::string::npos);
}

TEST(LibertyWriter, IndexMustBePositiveAndIncreasing) {
    const auto fails_with = [](auto edit) {
        CellModel cell = sample_cell("demo_nand2");
        edit(cell.outputs[0].arcs[0].rise_transition);
        return error_of([&] { write_library(kit_header(), sample_info(), {cell}); });
    };
    EXPECT_NE(fails_with([](Table& table) { table.index_1_ns[3] = table.index_1_ns[2]; }).find("strictly increasing"),
              std::string::npos);
    EXPECT_NE(fails_with([](Table& table) { std::swap(table.index_2_pf[0], table.index_2_pf[1]); })
                  .find("strictly increasing"),
              std::string::npos);
    EXPECT_NE(fails_with([](Table& table) { table.index_1_ns[0] = 0.0; }).find("not positive"), std::string::npos);
    EXPECT_NE(fails_with([](Table& table) { table.index_2_pf[0] = -1e-4; }).find("not positive"), std::string::npos);
    EXPECT_NE(fails_with([](Table& table) { table.index_1_ns.clear(); table.values_ns.clear(); }).find("empty"),
              std::string::npos);
    EXPECT_NE(fails_with([](Table& table) { table.index_2_pf[8] = std::numeric_limits<double>::infinity(); })
                  .find("not finite"),
              std::string::npos);
}

TEST(LibertyWriter, JustPositiveIndexIsAccepted) {
    CellModel cell = sample_cell("demo_nand2");
    cell.outputs[0].arcs[0].cell_rise.index_2_pf[0] = 1e-9;
    EXPECT_NO_THROW(write_library(kit_header(), sample_info(), {cell}));
}

TEST(LibertyWriter, NonFiniteValueThrows) {
    CellModel nan_cell = sample_cell("demo_nand2");
    nan_cell.outputs[0].arcs[1].cell_fall.values_ns[0][8] = std::nan("");
    EXPECT_NE(error_of([&] { write_library(kit_header(), sample_info(), {nan_cell}); }).find("not finite"),
              std::string::npos);
    CellModel inf_cell = sample_cell("demo_nand2");
    inf_cell.outputs[0].arcs[0].cell_rise.values_ns[7][0] = -std::numeric_limits<double>::infinity();
    EXPECT_THROW(write_library(kit_header(), sample_info(), {inf_cell}), std::runtime_error);
}

TEST(LibertyWriter, PinAndArcErrorsThrow) {
    const auto fails = [](auto edit) {
        CellModel cell = sample_cell("demo_nand2");
        edit(cell);
        return error_of([&] { write_library(kit_header(), sample_info(), {cell}); });
    };
    EXPECT_NE(fails([](CellModel& cell) { cell.outputs[0].arcs[0].related_pin = "C"; }).find("not an input"),
              std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.outputs[0].arcs[0].related_pin = "Y"; }).find("not an input"),
              std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.outputs[0].arcs[1].related_pin = "A"; }).find("more than once"),
              std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.outputs[0].arcs[0].timing_sense = "negative"; }).find("timing_sense"),
              std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.outputs[0].arcs.clear(); }).find("no timing arc"), std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.outputs[0].function.clear(); }).find("function"), std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.inputs[1].name = "A"; }).find("more than once"), std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.outputs.clear(); }).find("output"), std::string::npos);
}

TEST(LibertyWriter, CapacitanceAndAreaMustBePositive) {
    const auto fails = [](auto edit) {
        CellModel cell = sample_cell("demo_nand2");
        edit(cell);
        return error_of([&] { write_library(kit_header(), sample_info(), {cell}); });
    };
    EXPECT_NE(fails([](CellModel& cell) { cell.inputs[0].rise = Capacitance::femtofarads(0.0); }).find("positive"),
              std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.inputs[1].fall = Capacitance::femtofarads(-0.1); }).find("positive"),
              std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.area_um2 = 0.0; }).find("area"), std::string::npos);
    EXPECT_NE(fails([](CellModel& cell) { cell.area_um2 = std::nan(""); }).find("area"), std::string::npos);
    EXPECT_EQ(fails([](CellModel& cell) { cell.inputs[0].rise = Capacitance::femtofarads(1e-6); }), "");
}

TEST(LibertyWriter, LibraryLevelErrorsThrow) {
    const CellModel cell = sample_cell("demo_nand2");
    EXPECT_NE(error_of([&] { write_library(kit_header(), sample_info(), {cell, cell}); }).find("more than once"),
              std::string::npos);
    EXPECT_NE(error_of([&] { write_library(kit_header(), sample_info(), {}); }).find("no cells"), std::string::npos);

    LibraryInfo unnamed = sample_info();
    unnamed.library_name.clear();
    EXPECT_THROW(write_library(kit_header(), unnamed, {cell}), std::runtime_error);

    LibraryInfo closing = sample_info();
    closing.comments.push_back("ends */ early");
    EXPECT_THROW(write_library(kit_header(), closing, {cell}), std::runtime_error);
}

TEST(LibertyWriter, IncompleteHeaderThrows) {
    const CellModel cell = sample_cell("demo_nand2");
    LibraryHeader no_nwell = kit_header();
    no_nwell.voltage_map.erase(std::remove_if(no_nwell.voltage_map.begin(), no_nwell.voltage_map.end(),
                                              [](const VoltageMapEntry& entry) { return entry.name == "VPB"; }),
                               no_nwell.voltage_map.end());
    EXPECT_NE(error_of([&] { write_library(no_nwell, sample_info(), {cell}); }).find("VPB"), std::string::npos);

    LibraryHeader bad_time = kit_header();
    bad_time.time_unit.clear();
    EXPECT_THROW(write_library(bad_time, sample_info(), {cell}), std::runtime_error);

    LibraryHeader short_waveform = kit_header();
    short_waveform.normalized_driver_waveform.values.pop_back();
    EXPECT_THROW(write_library(short_waveform, sample_info(), {cell}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// OpenSTA and Yosys
// ----------------------------------------------------------------------------

namespace {

struct ToolRun {
    int status = -1;
    std::string output;
};

std::filesystem::path tool_folder() {
    return scratch_folder("approxeffort_liberty_tools");
}

ToolRun run_tool(const std::string& command, const std::filesystem::path& log) {
    ToolRun run;
    run.status = std::system((command + " > '" + log.string() + "' 2>&1").c_str());
    std::ifstream file(log);
    std::ostringstream text;
    text << file.rdbuf();
    run.output = text.str();
    return run;
}

bool tool_exists(const std::string& name) {
    return std::system(("command -v " + name + " > /dev/null 2>&1").c_str()) == 0;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// Lines that carry a warning or an error, in any letter case.
std::string complaint_lines(const std::string& output) {
    std::istringstream lines(output);
    std::string line;
    std::string found;
    while (std::getline(lines, line)) {
        const std::string folded = lower(line);
        if (folded.find("warning") != std::string::npos || folded.find("error") != std::string::npos) {
            found += line + "\n";
        }
    }
    return found;
}

void expect_tools_accept(const std::string& text, const std::string& stem, std::size_t cell_count) {
    ASSERT_TRUE(tool_exists("sta")) << "OpenSTA (sta) is not on PATH";
    ASSERT_TRUE(tool_exists("yosys")) << "yosys is not on PATH";

    const auto folder = tool_folder();
    const auto liberty = folder / (stem + ".lib");
    std::ofstream(liberty) << text;

    // OpenSTA
    const auto script = folder / (stem + ".tcl");
    std::ofstream(script) << "read_liberty " << liberty.string() << "\n"
                          << "puts \"lib cells [llength [get_lib_cells */*]]\"\n";
    const ToolRun sta =
        run_tool("sta -no_init -no_splash -exit '" + script.string() + "'", folder / (stem + ".sta.log"));
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_NE(sta.output.find("lib cells " + std::to_string(cell_count)), std::string::npos) << sta.output;
    EXPECT_EQ(complaint_lines(sta.output), "") << sta.output;

    // Yosys
    const ToolRun yosys =
        run_tool("yosys -q -p \"read_liberty -lib " + liberty.string() + "\"", folder / (stem + ".yosys.log"));
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_EQ(complaint_lines(yosys.output), "") << yosys.output;
}

}  // namespace

TEST(LibertyTools, OpenStaAndYosysReadOneCell) {
    const std::string text = write_library(kit_header(), sample_info(), {sample_cell("sky130_fd_sc_hd__nand2_1")});
    expect_tools_accept(text, "one_cell", 1);
}

TEST(LibertyTools, OpenStaAndYosysReadMergedLibrary) {
    const std::string first = write_library(kit_header(), sample_info(), {sample_cell("sky130_fd_sc_hd__nand2_1")});
    CellModel second_cell = sample_cell("sky130_fd_sc_hd__nand2_2");
    Table small;
    small.index_1_ns = {0.01, 0.1};
    small.index_2_pf = {0.001, 0.01, 0.1};
    small.values_ns = {{0.01, 0.02, 0.03}, {0.04, 0.05, 0.06}};
    second_cell.outputs[0].arcs[0].cell_rise = small;
    const std::string second = write_library(kit_header(), {"approxeffort_tt_pt1", {"factor point 1"}}, {second_cell});
    const std::string merged = merge_libraries({first, second}, "approxeffort_tt_merged", {"merged"});
    expect_tools_accept(merged, "merged", 2);
}

TEST(LibertyTools, OpenStaReportsBrokenTable) {
    ASSERT_TRUE(tool_exists("sta")) << "OpenSTA (sta) is not on PATH";
    std::string text = write_library(kit_header(), sample_info(), {sample_cell("demo_nand2")});
    const std::string row = "values (\"0.01, 0.023";
    const std::size_t at = text.find(row);
    ASSERT_NE(at, std::string::npos);
    text.insert(at + row.size(), ", 9");

    const auto folder = tool_folder();
    const auto liberty = folder / "broken.lib";
    std::ofstream(liberty) << text;
    const auto script = folder / "broken.tcl";
    std::ofstream(script) << "read_liberty " << liberty.string() << "\n";
    const ToolRun sta = run_tool("sta -no_init -no_splash -exit '" + script.string() + "'", folder / "broken.log");
    EXPECT_NE(complaint_lines(sta.output), "") << sta.output;
}
