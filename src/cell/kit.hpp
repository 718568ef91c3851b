// ============================================================================
// kit.hpp : file locations of the supported cell library
// ============================================================================
#pragma once

#include <string>

namespace approxeffort {

struct KitPaths {
    std::string pdk_root;
    std::string library;
    std::string netlist;
    std::string liberty_tt;
    std::string lef;
    std::string models;
};

// Only sky130_fd_sc_hd under <pdk_root>/sky130A is known. The files are not
// opened here, so a missing file is reported by whoever reads it.
KitPaths kit_paths(const std::string& pdk_root, const std::string& library);

// "a21oi_1" gives "sky130_fd_sc_hd__a21oi_1"; a full name passes through
std::string full_cell_name(const std::string& short_or_full);

}  // namespace approxeffort
