// ============================================================================
// main.cpp : the approxeffort command
// ============================================================================
#include <cstdlib>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

#include "app/stages.hpp"
#include "cell/kit.hpp"

using namespace approxeffort;

namespace {

const char* usage =
    "usage: approxeffort [--root DIR] [--build DIR] [--pdk-root DIR] [--library NAME] COMMAND ...\n"
    "  truth CELL          write the DC truth-table deck\n"
    "  recognise CELL      derive function, timing groups and side states\n"
    "  vth                 write the device threshold deck\n"
    "  factors FILE        check the factor table FILE against the device bench\n"
    "  factors --write FILE  write FILE from the device bench\n"
    "  pincap CELL         write the pin capacitance deck\n"
    "  sweep CELL          write nominal sweep decks; exit 0 once the index is settled, 3 while runs remain\n"
    "  design CELL         write the axial design decks\n"
    "  fit CELL            fit logical effort and write the model and report\n"
    "  liberty CELL        write build/cells/tt/CELL.lib\n"
    "  merge OUT NAME LIB...  merge per-cell libraries\n";

std::string joined_command(int argc, char** argv) {
    std::string text = "approxeffort";
    for (int i = 1; i < argc; ++i) text += std::string(" ") + argv[i];
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    std::string root = ".", build = "build", library = "sky130_fd_sc_hd";
    const char* pdk_env = std::getenv("PDK_ROOT");
    std::string pdk_root = pdk_env ? pdk_env : "";
    std::size_t at = 0;
    try {
        for (; at + 1 < args.size() && args[at].rfind("--", 0) == 0; at += 2) {
            if (args[at] == "--root") root = args[at + 1];
            else if (args[at] == "--build") build = args[at + 1];
            else if (args[at] == "--pdk-root") pdk_root = args[at + 1];
            else if (args[at] == "--library") library = args[at + 1];
            else throw std::runtime_error("unknown option " + args[at]);
        }
        if (at >= args.size()) {
            std::cerr << usage;
            return 2;
        }
        if (pdk_root.empty()) throw std::runtime_error("PDK_ROOT is not set and --pdk-root was not given");
        const std::string command = args[at];
        const std::vector<std::string> rest(args.begin() + static_cast<long>(at) + 1, args.end());
        const Workspace ws = open_workspace(root, build, pdk_root, library);
        auto cell_arg = [&]() {
            if (rest.size() != 1) throw std::runtime_error(command + " takes one cell name");
            return full_cell_name(rest[0]);
        };
        if (command == "truth") stage_truth(ws, cell_arg());
        else if (command == "recognise") stage_recognise(ws, cell_arg());
        else if (command == "vth") stage_vth(ws);
        else if (command == "factors") {
            if (rest.size() == 1) stage_factors(ws, rest[0], false);
            else if (rest.size() == 2 && rest[0] == "--write") stage_factors(ws, rest[1], true);
            else throw std::runtime_error("factors takes FILE or --write FILE");
        } else if (command == "pincap") stage_pincap(ws, cell_arg());
        else if (command == "sweep") return stage_sweep(ws, cell_arg(), 3) ? 0 : 3;
        else if (command == "design") stage_design(ws, cell_arg());
        else if (command == "fit") stage_fit(ws, cell_arg(), full_cell_name("inv_1"));
        else if (command == "liberty") stage_liberty(ws, cell_arg(), "tt", joined_command(argc, argv));
        else if (command == "merge") {
            if (rest.size() < 3) throw std::runtime_error("merge takes OUT NAME LIB...");
            stage_merge(rest[0], rest[1], std::vector<std::string>(rest.begin() + 2, rest.end()),
                        joined_command(argc, argv));
        } else {
            std::cerr << usage;
            return 2;
        }
    } catch (const std::exception& error) {
        std::cerr << "approxeffort: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
