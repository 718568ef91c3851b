// ============================================================================
// test_liberty_merge.cpp : per-cell library merge tests
// ============================================================================
#include "test_support.hpp"
#include "liberty/header.hpp"
#include "liberty/merge.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>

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

Table table_of(std::size_t slews, std::size_t loads, double offset) {
    Table table;
    for (std::size_t i = 0; i < slews; ++i) {
        table.index_1_ns.push_back(0.01 * (i + 1) * (i + 1));
    }
    for (std::size_t j = 0; j < loads; ++j) {
        table.index_2_pf.push_back(0.002 * (j + 1));
    }
    for (std::size_t i = 0; i < slews; ++i) {
        std::vector<double> row;
        for (std::size_t j = 0; j < loads; ++j) {
            row.push_back(offset + 0.05 * i + 0.01 * j);
        }
        table.values_ns.push_back(row);
    }
    return table;
}

CellModel inverter(const std::string& name, std::size_t slews, std::size_t loads) {
    const Table table = table_of(slews, loads, 0.02);
    CellModel cell;
    cell.name = name;
    cell.area_um2 = 3.7536;
    cell.inputs = {{"A", Capacitance::femtofarads(2.39), Capacitance::femtofarads(2.21)}};
    cell.outputs = {{"Y", "!A", {{"A", "negative_unate", table, table, table, table}}}};
    return cell;
}

std::string library_of(const CellModel& cell, const std::string& name, const LibraryHeader& header) {
    return write_library(header, {name, {"factor point " + name}}, {cell});
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos) {
        throw std::runtime_error("text to replace not found: " + from);
    }
    return text.replace(at, from.size(), to);
}

std::size_t position_of(const LibertyGroup& library, const std::string& type, const std::string& name) {
    for (std::size_t i = 0; i < library.groups.size(); ++i) {
        if (library.groups[i].type == type && library.groups[i].args.at(0) == name) {
            return i;
        }
    }
    throw std::runtime_error(type + " " + name + " not found");
}

}  // namespace

// ----------------------------------------------------------------------------
// Joining
// ----------------------------------------------------------------------------

TEST(LibertyMerge, TwoCellsJoin) {
    const std::string first = library_of(inverter("demo_inv_1", 2, 3), "pt0", kit_header());
    const std::string second = library_of(inverter("demo_inv_2", 3, 2), "pt1", kit_header());
    const std::string merged = merge_libraries({first, second}, "demo_merged", {"merged from two points"});
    EXPECT_EQ(merged.rfind("/*", 0), 0u);
    EXPECT_NE(merged.find("merged from two points"), std::string::npos);
    EXPECT_EQ(merged.find("factor point pt0"), std::string::npos);

    const LibertyGroup library = parse_liberty(merged, "merged");
    EXPECT_EQ(library.args.at(0), "demo_merged");
    const auto cells = find_groups(library, "cell");
    ASSERT_EQ(cells.size(), 2u);
    EXPECT_EQ(cells[0]->args.at(0), "demo_inv_1");
    EXPECT_EQ(cells[1]->args.at(0), "demo_inv_2");
    EXPECT_EQ(simple_value(library, "time_unit"), "1ns");
    EXPECT_EQ(find_groups(library, "operating_conditions").size(), 1u);
    EXPECT_EQ(find_groups(library, "normalized_driver_waveform").size(), 1u);
}

TEST(LibertyMerge, TemplatesAreUnitedAheadOfWaveform) {
    const std::string first = library_of(inverter("demo_inv_1", 2, 3), "pt0", kit_header());
    const std::string second = library_of(inverter("demo_inv_2", 3, 2), "pt1", kit_header());
    const std::string third = library_of(inverter("demo_inv_4", 2, 3), "pt2", kit_header());
    const LibertyGroup library = parse_liberty(merge_libraries({first, second, third}, "demo_merged", {}), "merged");

    EXPECT_EQ(find_groups(library, "lu_table_template").size(), 3u);
    const std::size_t waveform = position_of(library, "normalized_driver_waveform", "driver_waveform_template");
    EXPECT_LT(position_of(library, "lu_table_template", "delay_template_2x3"), waveform);
    EXPECT_LT(position_of(library, "lu_table_template", "delay_template_3x2"), waveform);
    EXPECT_LT(position_of(library, "lu_table_template", "driver_waveform_template"), waveform);
}

TEST(LibertyMerge, SingleLibraryKeepsItsContent) {
    const std::string only = library_of(inverter("demo_inv_1", 2, 3), "pt0", kit_header());
    LibertyGroup merged = parse_liberty(merge_libraries({only}, "pt0", {}), "merged");
    EXPECT_EQ(merged, parse_liberty(only, "only"));
}

// ----------------------------------------------------------------------------
// Refusals
// ----------------------------------------------------------------------------

TEST(LibertyMerge, DuplicateCellThrows) {
    const std::string first = library_of(inverter("demo_inv_1", 2, 3), "pt0", kit_header());
    const std::string second = library_of(inverter("demo_inv_1", 3, 2), "pt1", kit_header());
    const std::string message = error_of([&] { merge_libraries({first, second}, "demo_merged", {}); });
    EXPECT_NE(message.find("demo_inv_1"), std::string::npos) << message;
    EXPECT_NE(message.find("library text 2"), std::string::npos) << message;
}

TEST(LibertyMerge, DifferingHeaderThrows) {
    LibraryHeader warm = kit_header();
    warm.nom_temperature = 100.0;
    const std::string first = library_of(inverter("demo_inv_1", 2, 3), "pt0", kit_header());
    const std::string second = library_of(inverter("demo_inv_2", 2, 3), "pt1", warm);
    const std::string message = error_of([&] { merge_libraries({first, second}, "demo_merged", {}); });
    EXPECT_NE(message.find("nom_temperature"), std::string::npos) << message;

    LibraryHeader slow = kit_header();
    slow.operating_conditions.process = 1.1;
    const std::string third = library_of(inverter("demo_inv_4", 2, 3), "pt2", slow);
    const std::string group_message = error_of([&] { merge_libraries({first, third}, "demo_merged", {}); });
    EXPECT_NE(group_message.find("operating_conditions"), std::string::npos) << group_message;
}

TEST(LibertyMerge, ConflictingTemplateThrows) {
    const std::string first = library_of(inverter("demo_inv_1", 2, 3), "pt0", kit_header());
    const std::string second = replaced(library_of(inverter("demo_inv_2", 2, 3), "pt1", kit_header()),
                                        "index_2 (\"1, 2, 3\")", "index_2 (\"1, 2, 4\")");
    const std::string message = error_of([&] { merge_libraries({first, second}, "demo_merged", {}); });
    EXPECT_NE(message.find("delay_template_2x3"), std::string::npos) << message;
}

TEST(LibertyMerge, GarbledOrForeignInputThrows) {
    const std::string good = library_of(inverter("demo_inv_1", 2, 3), "pt0", kit_header());
    const std::string open = good.substr(0, good.rfind('}'));
    const std::string message = error_of([&] { merge_libraries({good, open}, "demo_merged", {}); });
    EXPECT_NE(message.find("library text 2:"), std::string::npos) << message;
    EXPECT_NE(message.find("is not closed"), std::string::npos) << message;

    EXPECT_THROW(merge_libraries({good, "cell (x) { }"}, "demo_merged", {}), std::runtime_error);
    EXPECT_THROW(merge_libraries({}, "demo_merged", {}), std::runtime_error);
    EXPECT_THROW(merge_libraries({good}, "", {}), std::runtime_error);
    EXPECT_THROW(merge_libraries({good}, "demo_merged", {"a */ b"}), std::runtime_error);
}
