// ============================================================================
// stage_read.cpp : OpenSTA and Yosys read the written libraries
// ============================================================================
#include "app/stage_read.hpp"

#include <cstdio>
#include <iostream>
#include <stdexcept>

#include "check/tool_read.hpp"

namespace approxeffort {

namespace {

// The tool's own problems and those of the file, such as a missing file.
std::string problems_of(const ReadVerdict& verdict, const std::string& other_tool) {
    std::string text;
    for (const std::string& problem : verdict.problems)
        if (problem.rfind(other_tool + ": ", 0) != 0) text += (text.empty() ? "" : " | ") + problem;
    return text;
}

}  // namespace

bool stage_read_check(const Workspace& ws, const std::vector<std::string>& files) {
    if (files.empty()) throw std::runtime_error("read check: no Liberty files given");
    bool clean = true;
    for (const ReadVerdict& verdict : read_libraries(files, ws.build + "/work/read")) {
        for (const bool sta : {true, false}) {
            const bool ok = sta ? verdict.sta_ok : verdict.yosys_ok;
            char line[64];
            std::snprintf(line, sizeof line, "%-6s %-6s ", ok ? "clean" : "FAIL", sta ? "sta" : "yosys");
            std::cout << line << verdict.file;
            if (!ok) std::cout << "  " << problems_of(verdict, sta ? "yosys" : "sta");
            std::cout << "\n";
            clean = clean && ok;
        }
    }
    return clean;
}

}  // namespace approxeffort
