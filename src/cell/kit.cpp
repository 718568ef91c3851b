// ============================================================================
// kit.cpp : file locations of the supported cell library
// ============================================================================
#include "cell/kit.hpp"

#include <cctype>
#include <stdexcept>

namespace approxeffort {

namespace {

const std::string known_library = "sky130_fd_sc_hd";
const std::string cell_prefix   = known_library + "__";

}  // namespace

KitPaths kit_paths(const std::string& pdk_root, const std::string& library)
{
    if (library != known_library)
        throw std::runtime_error("unknown cell library '" + library + "': approxeffort knows " +
                                 known_library);
    if (pdk_root.empty())
        throw std::runtime_error("PDK root is empty: give the folder that holds sky130A");

    std::string root = pdk_root;
    while (root.size() > 1 && root.back() == '/')
        root.pop_back();

    const std::string kit = root + "/sky130A";
    const std::string ref = kit + "/libs.ref/" + library;

    KitPaths paths;
    paths.pdk_root   = root;
    paths.library    = library;
    paths.netlist    = ref + "/spice/" + library + ".spice";
    paths.liberty_tt = ref + "/lib/" + library + "__tt_025C_1v80.lib";
    paths.lef        = ref + "/lef/" + library + ".lef";
    paths.models     = kit + "/libs.tech/combined/sky130.lib.spice";
    return paths;
}

std::string full_cell_name(const std::string& short_or_full)
{
    if (short_or_full.empty())
        throw std::runtime_error("cell name is empty");
    for (char c : short_or_full) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            throw std::runtime_error("cell name '" + short_or_full +
                                     "' holds a character other than a letter, digit or '_'");
    }

    if (short_or_full.compare(0, cell_prefix.size(), cell_prefix) == 0) {
        if (short_or_full.size() == cell_prefix.size())
            throw std::runtime_error("cell name '" + short_or_full + "' has no cell after the library");
        return short_or_full;
    }
    if (short_or_full.find("__") != std::string::npos)
        throw std::runtime_error("cell name '" + short_or_full + "' belongs to another library: approxeffort knows " +
                                 known_library);
    return cell_prefix + short_or_full;
}

}  // namespace approxeffort
