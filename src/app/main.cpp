// ============================================================================
// main.cpp : the approxeffort command
// ============================================================================
#include <cstdlib>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

#include "app/stage_coverage.hpp"
#include "app/stage_factor_mapping.hpp"
#include "app/stage_mapping.hpp"
#include "app/stage_read.hpp"
#include "app/stages.hpp"
#include "cell/kit.hpp"
#include "doe/designs.hpp"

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
    "  surface CELL [--design NAME]  design runs on the sub-grid and the shift check;\n"
    "                      exit 0 once every sub-grid is settled, 3 while runs remain\n"
    "  fit CELL [--design NAME]  fit logical effort and response surfaces, write the model and report\n"
    "  unseen CELL         unseen-point gate; exit 0 once every run is read, 3 while runs remain\n"
    "  predict CELL --point x1,x2,x3,x4 [--slew NS --load PF]\n"
    "                      delay and transition from build/model/CELL.json alone\n"
    "  predict CELL --slow3s [--slew NS --load PF]\n"
    "                      slow 3-sigma value and point of every table from the model file alone\n"
    "  liberty CELL        write build/cells/tt/CELL.lib\n"
    "  liberty CELL --corner slow3s  write the slow3s candidate and its points under build/work/CELL/\n"
    "  playback CELL       slow3s playback through OpenSTA against direct ngspice; exit 0 once read, 3 while\n"
    "                      runs remain\n"
    "  sigma CELL          slow3s entries against direct nominal plus 3 sigma; exit 0 once read, 3 while runs\n"
    "                      remain\n"
    "  committed-points    every committed slow3s file against direct ngspice at its recorded points; exit 0\n"
    "                      once read (exit 1 on a miss), 3 while runs remain\n"
    "  factor-mapping      factor mapping against literal alter lines on the threshold bench; exit 0 on a\n"
    "                      pass, 1 on a fail, 3 while the run remains\n"
    "  slow3s-use CELL     whole-cell rule of slow3s; build/cells/slow3s/CELL.lib or CELL.left_out\n"
    "  merge OUT NAME LIB...  merge per-cell libraries\n"
    "  read-check LIB...   OpenSTA and Yosys read each Liberty file; exit 1 on any warning, error or missing file\n"
    "  mapping --corner CORNER [--label NAME] LIB  abc maps synth/ to LIB and OpenSTA times it; exit 0 on a\n"
    "                      pass or a miss listed as miss:mapping:CORNER in signoff/pending, 1 otherwise\n"
    "  coverage --tt LIB... --slow3s LIB...  timing arcs of the written libraries against recognition and\n"
    "                      tt against slow3s; exit 1 on a fault\n"
    "  timestep CELL       write the time-step study decks\n"
    "  timestep-report CELL...  write the time-step study report\n"
    "  cost [--design NAME] CELL...  CI stage costs of the fixed CI sample from its runs and the\n"
    "                      recognition of the committed cells; writes reports/ci_cost.txt, exit 1 when\n"
    "                      the budgets leave too little margin\n"
    "  windows CELL        windowed against fixed-window decks; exit 0 once read, 3 while runs remain\n"
    "  windows-report CELL...  judge the window check; exit 1 when a place is over its share\n"
    "  design-study CELL...  fit every design and compare them at the gate's unseen points;\n"
    "                      exit 0 once the report is written, 3 while runs remain\n";

// The command as generated files name it. The folder options are left out,
// because they name this machine's paths and not what was run.
std::string joined_command(int argc, char** argv) {
    std::string text = "approxeffort";
    int i = 1;
    while (i + 1 < argc && (std::string(argv[i]) == "--build" || std::string(argv[i]) == "--root" ||
                            std::string(argv[i]) == "--pdk-root"))
        i += 2;
    for (; i < argc; ++i) text += std::string(" ") + argv[i];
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
        const std::string command = args[at];
        const std::vector<std::string> rest(args.begin() + static_cast<long>(at) + 1, args.end());
        // predict reads the model file alone, so it needs no kit
        if (command == "predict") {
            if (rest.empty()) throw std::runtime_error("predict takes a cell name and --point");
            Workspace model_only;
            model_only.root = root;
            model_only.build = build;
            stage_predict(model_only, full_cell_name(rest[0]), std::vector<std::string>(rest.begin() + 1, rest.end()));
            return 0;
        }
        if (pdk_root.empty()) throw std::runtime_error("PDK_ROOT is not set and --pdk-root was not given");
        const Workspace ws = open_workspace(root, build, pdk_root, library);
        auto cell_arg = [&]() {
            if (rest.size() != 1) throw std::runtime_error(command + " takes one cell name");
            return full_cell_name(rest[0]);
        };
        // CELL [--design NAME]
        auto design_arg = [&]() {
            if (rest.size() == 1) return default_design;
            if (rest.size() == 3 && rest[1] == "--design") return make_design(rest[2]).name;
            throw std::runtime_error(command + " takes one cell name and --design NAME");
        };
        auto design_cell = [&]() {
            if (rest.empty()) throw std::runtime_error(command + " takes one cell name");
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
        else if (command == "surface") return stage_surface(ws, design_cell(), design_arg(), 3) ? 0 : 3;
        else if (command == "fit") stage_fit(ws, design_cell(), full_cell_name("inv_1"), design_arg());
        else if (command == "unseen") return stage_unseen(ws, cell_arg()) ? 0 : 3;
        else if (command == "liberty") {
            if (rest.size() == 1) stage_liberty(ws, full_cell_name(rest[0]), "tt", joined_command(argc, argv));
            else if (rest.size() == 3 && rest[1] == "--corner" && rest[2] == "slow3s")
                stage_liberty_slow3s(ws, full_cell_name(rest[0]), joined_command(argc, argv));
            else throw std::runtime_error("liberty takes one cell name and optionally --corner slow3s");
        }
        else if (command == "merge") {
            if (rest.size() < 3) throw std::runtime_error("merge takes OUT NAME LIB...");
            stage_merge(rest[0], rest[1], std::vector<std::string>(rest.begin() + 2, rest.end()),
                        joined_command(argc, argv));
        } else if (command == "playback") return stage_playback(ws, cell_arg()) ? 0 : 3;
        else if (command == "sigma") return stage_sigma(ws, cell_arg()) ? 0 : 3;
        else if (command == "slow3s-use") stage_slow3s_use(ws, cell_arg());
        else if (command == "committed-points") {
            if (!rest.empty()) throw std::runtime_error("committed-points takes no argument");
            if (!stage_committed_points(ws)) return 3;
            return ws.read_json(build + "/work/committed-points.json").at("pass").get<bool>() ? 0 : 1;
        }
        else if (command == "factor-mapping") {
            if (!rest.empty()) throw std::runtime_error("factor-mapping takes no argument");
            return stage_factor_mapping(ws);
        }
        else if (command == "read-check") {
            if (rest.empty()) throw std::runtime_error("read-check takes one or more Liberty files");
            return stage_read_check(ws, rest) ? 0 : 1;
        } else if (command == "mapping") {
            if (!(rest.size() == 3 || (rest.size() == 5 && rest[2] == "--label")) || rest[0] != "--corner")
                throw std::runtime_error("mapping takes --corner CORNER [--label NAME] LIB");
            const std::string label = rest.size() == 5 ? rest[3] : rest[1];
            return stage_mapping(ws, rest[1], rest.back(), label) ? 0 : 1;
        } else if (command == "coverage") return stage_coverage(ws, rest) ? 0 : 1;
        else if (command == "cost") return stage_cost(ws, rest, joined_command(argc, argv)) ? 0 : 1;
        else if (command == "timestep") stage_timestep(ws, cell_arg());
        else if (command == "windows") return stage_windows(ws, cell_arg()) ? 0 : 3;
        else if (command == "windows-report") {
            if (rest.empty()) throw std::runtime_error("windows-report takes one or more cells");
            std::vector<std::string> cells;
            for (const auto& name : rest) cells.push_back(full_cell_name(name));
            return stage_windows_report(ws, cells) ? 0 : 1;
        }
        else if (command == "timestep-report") {
            if (rest.empty()) throw std::runtime_error("timestep-report takes one or more cells");
            std::vector<std::string> cells;
            for (const auto& name : rest) cells.push_back(full_cell_name(name));
            stage_timestep_report(ws, cells);
        } else if (command == "design-study") {
            if (rest.empty()) throw std::runtime_error("design-study takes one or more cells");
            std::vector<std::string> cells;
            for (const auto& name : rest) cells.push_back(full_cell_name(name));
            return stage_design_study(ws, cells, full_cell_name("inv_1")) ? 0 : 3;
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
