// ============================================================================
// test_liberty_lef.cpp : LEF cell area reader tests
// ============================================================================
#include "test_support.hpp"
#include "liberty/lef.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>

using namespace approxeffort;

namespace {

std::string kit_lef() {
    const char* root = std::getenv("PDK_ROOT");
    const std::string path =
        std::string(require_pdk_root(root)) + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
    if (!std::filesystem::exists(path)) {
        throw std::runtime_error("kit LEF file is missing: " + path);
    }
    return path;
}

std::string case_lef() {
    return std::string(PROJECT_ROOT) + "/tests/cases/liberty/size_cases.lef";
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

}  // namespace

TEST(LibertyLef, KitInverterArea) {
    EXPECT_NEAR(read_lef_area_um2(kit_lef(), "sky130_fd_sc_hd__inv_1"), 3.7536, 1e-6);
}

TEST(LibertyLef, NameIsMatchedExactly) {
    EXPECT_NEAR(read_lef_area_um2(kit_lef(), "sky130_fd_sc_hd__inv_12"), 5.98 * 2.72, 1e-6);
    EXPECT_THROW(read_lef_area_um2(kit_lef(), "sky130_fd_sc_hd__inv"), std::runtime_error);
}

TEST(LibertyLef, MissingFileOrMacroThrows) {
    EXPECT_NE(error_of([] { read_lef_area_um2("nokit/missing.lef", "inv"); }).find("nokit/missing.lef"),
              std::string::npos);
    EXPECT_NE(error_of([] { read_lef_area_um2(kit_lef(), "nokit__inv_1"); }).find("nokit__inv_1 not found"),
              std::string::npos);
}

TEST(LibertyLef, SizeOfNextMacroIsNotTaken) {
    const std::string message = error_of([] { read_lef_area_um2(case_lef(), "demo_no_size"); });
    EXPECT_NE(message.find("no SIZE"), std::string::npos) << message;
    EXPECT_NEAR(read_lef_area_um2(case_lef(), "demo_after"), 6.0, 1e-12);
}

TEST(LibertyLef, GarbledSizeThrows) {
    EXPECT_THROW(read_lef_area_um2(case_lef(), "demo_short_size"), std::runtime_error);
    EXPECT_THROW(read_lef_area_um2(case_lef(), "demo_zero_width"), std::runtime_error);
    EXPECT_THROW(read_lef_area_um2(case_lef(), "demo_text_height"), std::runtime_error);
}

TEST(LibertyLef, CommentedSizeIsSkipped) {
    EXPECT_NEAR(read_lef_area_um2(case_lef(), "demo_commented"), 0.46 * 2.72, 1e-12);
}
