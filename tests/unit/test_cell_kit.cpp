// ============================================================================
// test_cell_kit.cpp : kit paths and cell names
// ============================================================================
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>

#include "cell/kit.hpp"

using namespace approxeffort;

namespace {

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return require_pdk_root(root);
}

}  // namespace

TEST(CellKit, PathsFollowTheKitLayout)
{
    const KitPaths paths = kit_paths("kitroot/", "sky130_fd_sc_hd");
    EXPECT_EQ(paths.pdk_root, "kitroot");
    EXPECT_EQ(paths.library, "sky130_fd_sc_hd");
    EXPECT_EQ(paths.netlist, "kitroot/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    EXPECT_EQ(paths.liberty_tt, "kitroot/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    EXPECT_EQ(paths.lef, "kitroot/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    EXPECT_EQ(paths.models, "kitroot/sky130A/libs.tech/combined/sky130.lib.spice");
}

TEST(CellKit, InstalledKitFilesOpen)
{
    const KitPaths paths = kit_paths(pdk_root(), "sky130_fd_sc_hd");
    for (const auto& file : {paths.netlist, paths.liberty_tt, paths.lef, paths.models})
        EXPECT_TRUE(std::ifstream(file).good()) << "cannot open " << file;
}

TEST(CellKit, UnknownLibraryThrows)
{
    expect_throw_with([] { kit_paths("kitroot", "nokit"); },
                      "unknown cell library 'nokit': approxeffort knows sky130_fd_sc_hd");
}

TEST(CellKit, EmptyRootThrows)
{
    expect_throw_with([] { kit_paths("", "sky130_fd_sc_hd"); }, "PDK root is empty");
}

TEST(CellKit, ShortNameGetsPrefix)
{
    EXPECT_EQ(full_cell_name("a21oi_1"), "sky130_fd_sc_hd__a21oi_1");
    EXPECT_EQ(full_cell_name("sky130_fd_sc_hd__a21oi_1"), "sky130_fd_sc_hd__a21oi_1");
}

TEST(CellKit, BadCellNamesThrow)
{
    expect_throw_with([] { full_cell_name(""); }, "cell name is empty");
    expect_throw_with([] { full_cell_name("nokit__inv_1"); }, "belongs to another library");
    expect_throw_with([] { full_cell_name("sky130_fd_sc_hd__"); }, "no cell after the library");
    expect_throw_with([] { full_cell_name("a21oi 1"); }, "holds a character");
}
