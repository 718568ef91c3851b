// ============================================================================
// test_liberty_header.cpp : kit header and cell index reader tests
// ============================================================================
#include "test_support.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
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

std::string case_file(const std::string& name) {
    return std::string(PROJECT_ROOT) + "/tests/cases/liberty/" + name;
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

// Kit text before its first cell, closed so it is a whole library.
std::string kit_head_text() {
    const std::string text = read_liberty_text(kit_liberty());
    const std::size_t first_cell = text.find("\n    cell (");
    if (first_cell == std::string::npos) {
        throw std::runtime_error("kit Liberty file has no cell");
    }
    return text.substr(0, first_cell + 1) + "}\n";
}

// Head text with every line holding the word removed.
std::string without_lines(const std::string& text, const std::string& word) {
    std::string kept;
    std::size_t start = 0;
    while (start < text.size()) {
        const std::size_t end = text.find('\n', start);
        const std::string line = text.substr(start, end == std::string::npos ? std::string::npos : end - start + 1);
        if (line.find(word) == std::string::npos) {
            kept += line;
        }
        start = end == std::string::npos ? text.size() : end + 1;
    }
    return kept;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos) {
        throw std::runtime_error("text to replace not found: " + from);
    }
    return text.replace(at, from.size(), to);
}

std::string write_temp(const std::string& name, const std::string& text) {
    const auto folder = scratch_folder("approxeffort_liberty_header");
    const std::string path = (folder / name).string();
    std::ofstream(path) << text;
    return path;
}

}  // namespace

// ----------------------------------------------------------------------------
// Header from the kit
// ----------------------------------------------------------------------------

TEST(LibertyHeader, KitUnitsAndThresholds) {
    const LibraryHeader header = read_header(kit_liberty());
    EXPECT_EQ(header.delay_model, "table_lookup");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1mA");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(header.leakage_power_unit, "1nW");
    EXPECT_DOUBLE_EQ(header.capacitive_load_unit.value, 1.0);
    EXPECT_EQ(header.capacitive_load_unit.unit, "pf");

    EXPECT_DOUBLE_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_pct_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_fall, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_rise, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 1.0);
    EXPECT_DOUBLE_EQ(header.default_max_transition, 1.5);
    EXPECT_DOUBLE_EQ(header.default_fanout_load, 1.0);
}

TEST(LibertyHeader, KitOperatingPointAndSupplies) {
    const LibraryHeader header = read_header(kit_liberty());
    EXPECT_EQ(header.default_operating_conditions, "tt_025C_1v80");
    EXPECT_EQ(header.operating_conditions.name, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(header.operating_conditions.temperature, 25.0);
    EXPECT_DOUBLE_EQ(header.operating_conditions.voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.operating_conditions.process, 1.0);
    EXPECT_EQ(header.operating_conditions.tree_type, "balanced_tree");
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25.0);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);

    ASSERT_EQ(header.voltage_map.size(), 8u);
    EXPECT_EQ(header.voltage_map.front().name, "VSS");
    EXPECT_DOUBLE_EQ(header.voltage_map.front().voltage, 0.0);
    EXPECT_EQ(header.voltage_map.back().name, "VPWRIN");
    EXPECT_DOUBLE_EQ(header.voltage_map.back().voltage, 1.8);

    ASSERT_TRUE(header.driver_model.has_value());
    EXPECT_EQ(*header.driver_model, "ramp");
    ASSERT_TRUE(header.in_place_swap_mode.has_value());
    EXPECT_EQ(*header.in_place_swap_mode, "match_footprint");
}

TEST(LibertyHeader, KitDriverWaveform) {
    const LibraryHeader header = read_header(kit_liberty());
    const DriverWaveform& waveform = header.normalized_driver_waveform;
    EXPECT_EQ(waveform.template_name, "driver_waveform_template");
    EXPECT_EQ(waveform.driver_waveform_name, "ramp");
    ASSERT_EQ(waveform.index_1.size(), 8u);
    EXPECT_DOUBLE_EQ(waveform.index_1.front(), 0.01);
    EXPECT_DOUBLE_EQ(waveform.index_1.back(), 1.5);
    ASSERT_EQ(waveform.index_2.size(), 3u);
    EXPECT_DOUBLE_EQ(waveform.index_2[1], 0.5);
    ASSERT_EQ(waveform.values.size(), 8u);
    ASSERT_EQ(waveform.values.back().size(), 3u);
    EXPECT_DOUBLE_EQ(waveform.values.back().back(), 2.5);

    const TableTemplate& shape = header.driver_waveform_template;
    EXPECT_EQ(shape.name, "driver_waveform_template");
    EXPECT_EQ(shape.variable_1, "input_net_transition");
    EXPECT_EQ(shape.variable_2, "normalized_voltage");
    EXPECT_EQ(shape.index_1.size(), 2u);
}

// ----------------------------------------------------------------------------
// Header errors
// ----------------------------------------------------------------------------

TEST(LibertyHeader, MissingFileThrowsNamingIt) {
    const std::string message = error_of([] { read_header("nokit/missing.lib"); });
    EXPECT_NE(message.find("nokit/missing.lib"), std::string::npos) << message;
}

TEST(LibertyHeader, EditedHeadStillReads) {
    const LibraryHeader header = read_header(write_temp("head_whole.lib", kit_head_text()));
    EXPECT_EQ(header.time_unit, "1ns");
}

TEST(LibertyHeader, EachMissingAttributeIsNamed) {
    const std::string head = kit_head_text();
    for (const std::string name : {"time_unit", "capacitive_load_unit", "slew_derate_from_library",
                                   "default_operating_conditions", "nom_voltage", "voltage_map",
                                   "slew_upper_threshold_pct_rise", "default_leakage_power_density",
                                   "driver_waveform_name", "tree_type"}) {
        const std::string path = write_temp("head_no_" + name + ".lib", without_lines(head, name));
        const std::string message = error_of([&] { read_header(path); });
        EXPECT_NE(message.find(name), std::string::npos) << name << ": " << message;
    }
}

TEST(LibertyHeader, MissingWaveformThrows) {
    const std::string head = kit_head_text();
    const std::size_t start = head.find("    normalized_driver_waveform");
    const std::size_t end = head.find("    }\n", start);
    ASSERT_NE(start, std::string::npos);
    const std::string cut = head.substr(0, start) + head.substr(end + 6);
    const std::string message = error_of([&] { read_header(write_temp("head_no_waveform.lib", cut)); });
    EXPECT_NE(message.find("normalized_driver_waveform"), std::string::npos) << message;
}

TEST(LibertyHeader, OptionalAttributesMayBeAbsent) {
    const std::string head = without_lines(without_lines(kit_head_text(), "driver_model"), "in_place_swap_mode");
    const LibraryHeader header = read_header(write_temp("head_no_optional.lib", head));
    EXPECT_FALSE(header.driver_model.has_value());
    EXPECT_FALSE(header.in_place_swap_mode.has_value());
}

TEST(LibertyHeader, GarbledNumberThrows) {
    const std::string head = replaced(kit_head_text(), "nom_voltage : 1.8000000000", "nom_voltage : 1.8V");
    const std::string message = error_of([&] { read_header(write_temp("head_bad_number.lib", head)); });
    EXPECT_NE(message.find("nom_voltage"), std::string::npos) << message;
}

TEST(LibertyHeader, UnknownOperatingConditionsThrows) {
    const std::string head = replaced(kit_head_text(), "default_operating_conditions : \"tt_025C_1v80\"",
                                      "default_operating_conditions : \"nokit_corner\"");
    const std::string message = error_of([&] { read_header(write_temp("head_bad_corner.lib", head)); });
    EXPECT_NE(message.find("nokit_corner"), std::string::npos) << message;
}

TEST(LibertyHeader, RepeatedAttributeThrows) {
    const std::string head = replaced(kit_head_text(), "    time_unit : \"1ns\";\n",
                                      "    time_unit : \"1ns\";\n    time_unit : \"1ps\";\n");
    const std::string message = error_of([&] { read_header(write_temp("head_twice.lib", head)); });
    EXPECT_NE(message.find("more than once"), std::string::npos) << message;
}

TEST(LibertyHeader, UnknownUnitsThrow) {
    const std::string time = replaced(kit_head_text(), "time_unit : \"1ns\"", "time_unit : \"1fortnight\"");
    EXPECT_THROW(read_header(write_temp("head_bad_time.lib", time)), std::runtime_error);
    const std::string load = replaced(kit_head_text(), "(1.0000000000, \"pf\")", "(1.0000000000, \"nf\")");
    EXPECT_THROW(read_header(write_temp("head_bad_load.lib", load)), std::runtime_error);
}

TEST(LibertyHeader, UnitScales) {
    EXPECT_DOUBLE_EQ(time_unit_in_ns("1ns"), 1.0);
    EXPECT_DOUBLE_EQ(time_unit_in_ns("1ps"), 1e-3);
    EXPECT_DOUBLE_EQ(time_unit_in_ns("10ps"), 1e-2);
    EXPECT_DOUBLE_EQ(time_unit_in_ns("1us"), 1e3);
    EXPECT_THROW(time_unit_in_ns("ns"), std::runtime_error);
    EXPECT_THROW(time_unit_in_ns("1"), std::runtime_error);
    EXPECT_THROW(time_unit_in_ns("0ns"), std::runtime_error);
    EXPECT_THROW(time_unit_in_ns("1s"), std::runtime_error);

    EXPECT_DOUBLE_EQ(capacitive_unit_in_pf({1.0, "pf"}), 1.0);
    EXPECT_DOUBLE_EQ(capacitive_unit_in_pf({1.0, "ff"}), 1e-3);
    EXPECT_DOUBLE_EQ(capacitive_unit_in_pf({10.0, "FF"}), 1e-2);
    EXPECT_THROW(capacitive_unit_in_pf({0.0, "pf"}), std::runtime_error);
    EXPECT_THROW(capacitive_unit_in_pf({1.0, "nf"}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Cell index from the kit
// ----------------------------------------------------------------------------

TEST(LibertyCellIndex, KitInverter) {
    const CellIndex index = read_cell_index(kit_liberty(), "sky130_fd_sc_hd__inv_1", "Y");
    ASSERT_EQ(index.slews_ns.size(), 7u);
    EXPECT_DOUBLE_EQ(index.slews_ns.front(), 0.01);
    EXPECT_DOUBLE_EQ(index.slews_ns.back(), 1.5);
    ASSERT_EQ(index.loads_pf.size(), 7u);
    EXPECT_DOUBLE_EQ(index.loads_pf.front(), 0.0005);
    EXPECT_DOUBLE_EQ(index.loads_pf.back(), 0.181284);
}

TEST(LibertyCellIndex, KitAndOrInvert) {
    const CellIndex index = read_cell_index(kit_liberty(), "sky130_fd_sc_hd__a21oi_1", "Y");
    ASSERT_EQ(index.slews_ns.size(), 7u);
    EXPECT_DOUBLE_EQ(index.slews_ns.front(), 0.01);
    EXPECT_DOUBLE_EQ(index.slews_ns.back(), 1.5);
    ASSERT_EQ(index.loads_pf.size(), 7u);
    EXPECT_DOUBLE_EQ(index.loads_pf.front(), 0.0005);
    EXPECT_DOUBLE_EQ(index.loads_pf.back(), 0.0741677);
}

TEST(LibertyCellIndex, KitLargerDriveHasOwnLoads) {
    const CellIndex index = read_cell_index(kit_liberty(), "sky130_fd_sc_hd__inv_12", "Y");
    ASSERT_EQ(index.loads_pf.size(), 7u);
    EXPECT_DOUBLE_EQ(index.loads_pf.back(), 1.41725);
}

TEST(LibertyCellIndex, KitMissingCellOrPinThrows) {
    const std::string cell_message = error_of([] { read_cell_index(kit_liberty(), "nokit__inv_1", "Y"); });
    EXPECT_NE(cell_message.find("nokit__inv_1"), std::string::npos) << cell_message;
    const std::string pin_message = error_of([] { read_cell_index(kit_liberty(), "sky130_fd_sc_hd__inv_1", "Z"); });
    EXPECT_NE(pin_message.find("'Z'"), std::string::npos) << pin_message;
    const std::string input_message =
        error_of([] { read_cell_index(kit_liberty(), "sky130_fd_sc_hd__inv_1", "A"); });
    EXPECT_NE(input_message.find("no cell_rise or cell_fall"), std::string::npos) << input_message;
}

TEST(LibertyCellIndex, WholeKitParses) {
    const LibertyGroup library = parse_liberty_file(kit_liberty());
    EXPECT_GT(find_groups(library, "cell").size(), 400u);
}

TEST(LibertyCellIndex, MissingFileThrows) {
    EXPECT_THROW(read_cell_index("nokit/missing.lib", "inv", "Y"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Cell index choice and units
// ----------------------------------------------------------------------------

TEST(LibertyCellIndex, RiseChosenOverEarlierFallAndScaled) {
    const CellIndex index = read_cell_index(case_file("index_cases.lib"), "demo_rise_after_fall", "Y");
    ASSERT_EQ(index.slews_ns.size(), 3u);
    EXPECT_DOUBLE_EQ(index.slews_ns[0], 0.015);
    EXPECT_DOUBLE_EQ(index.slews_ns[2], 0.06);
    ASSERT_EQ(index.loads_pf.size(), 2u);
    EXPECT_DOUBLE_EQ(index.loads_pf[0], 0.0005);
    EXPECT_DOUBLE_EQ(index.loads_pf[1], 0.003);
}

TEST(LibertyCellIndex, FallUsedWhenNoRise) {
    const CellIndex index = read_cell_index(case_file("index_cases.lib"), "demo_fall_only", "Y");
    ASSERT_EQ(index.slews_ns.size(), 2u);
    EXPECT_DOUBLE_EQ(index.slews_ns[1], 0.02);
    ASSERT_EQ(index.loads_pf.size(), 3u);
    EXPECT_DOUBLE_EQ(index.loads_pf[2], 0.004);
}

TEST(LibertyCellIndex, FirstRiseInArcOrder) {
    const CellIndex b_first = read_cell_index(case_file("index_cases.lib"), "demo_a_then_b", "Y");
    EXPECT_DOUBLE_EQ(b_first.slews_ns[0], 0.04);
    EXPECT_DOUBLE_EQ(b_first.loads_pf[1], 0.008);
    const CellIndex c_first = read_cell_index(case_file("index_cases.lib"), "demo_c_then_b", "Y");
    EXPECT_DOUBLE_EQ(c_first.slews_ns[0], 0.05);
    EXPECT_DOUBLE_EQ(c_first.loads_pf[1], 0.009);
}

TEST(LibertyCellIndex, BrokenTablesThrow) {
    const std::string path = case_file("index_cases.lib");
    EXPECT_NE(error_of([&] { read_cell_index(path, "demo_no_index_2", "Y"); }).find("index_2"), std::string::npos);
    EXPECT_NE(error_of([&] { read_cell_index(path, "demo_falling_index", "Y"); }).find("strictly increasing"),
              std::string::npos);
    EXPECT_NE(error_of([&] { read_cell_index(path, "demo_no_timing", "Y"); }).find("no cell_rise or cell_fall"),
              std::string::npos);
}

TEST(LibertyCellIndex, CaseFileHeaderIsIncomplete) {
    const std::string message = error_of([] { read_header(case_file("index_cases.lib")); });
    EXPECT_NE(message.find("voltage_unit"), std::string::npos) << message;
}
