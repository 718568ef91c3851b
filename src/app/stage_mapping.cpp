// ============================================================================
// stage_mapping.cpp : abc mapping and timing of one corner's library
// ============================================================================
#include "app/stage_mapping.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "check/arc_coverage.hpp"
#include "check/mapping.hpp"
#include "check/tool_read.hpp"
#include "common/text.hpp"

namespace approxeffort {

namespace {

std::string row(const std::string& label, const std::string& value) {
    char text[16];
    std::snprintf(text, sizeof text, "%-11s", label.c_str());
    return text + value + "\n";
}

std::string cell_row(const std::string& label, const std::string& cell, int count) {
    char text[128];
    std::snprintf(text, sizeof text, "%-11s%-32s %5d\n", label.c_str(), cell.c_str(), count);
    return text;
}

}  // namespace

bool stage_mapping(const Workspace& ws, const std::string& corner, const std::string& liberty,
                   const std::string& label) {
    if (corner != "tt" && corner != "slow3s")
        throw std::runtime_error("mapping corner '" + corner + "' is neither tt nor slow3s");
    if (label.empty() || label.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_-") != std::string::npos)
        throw std::runtime_error("mapping label '" + label + "' must be lower-case letters, digits, _ or -");
    const auto pending = pending_rows(read_text_file(ws.root + "/signoff/pending"));
    const std::string folder = ws.build + "/work/mapping/" + label;
    const MappingRun run = map_and_time(liberty, project_mapping_files(ws.root), folder);
    const CornerJudgement judgement = judge_corner(corner, run.missing, run.problems, run.map.abc_failed, pending);

    // library and cells
    std::ostringstream report;
    report << row("Library", (run.library_name.empty() ? "?" : run.library_name) + " (" + liberty + ")");
    for (MappingNeed need : run.missing) report << row("Lacks", need_name(need));
    std::string heading = "Cells";
    for (const auto& [cell, count] : run.cells.counts) {
        report << cell_row(heading, cell, count);
        heading = "";
    }
    if (run.cells.counts.empty()) report << row("Cells", "none mapped");
    else report << cell_row("Total", "", run.cells.total);

    // path and abc
    if (run.timed && run.path.problems.empty())
        report << row("Path", run.path.startpoint + " to " + run.path.endpoint + ", " +
                                  format_number_as("%.4f", run.path.arrival_ns) + " ns");
    else report << row("Path", "none");
    for (const auto& message : run.map.abc_messages) report << row("abc", message);
    report << row("Logs", folder);

    // verdict
    report << "Mapping " << corner << (label == corner ? "" : " (" + label + ")") << ": ";
    if (judgement.verdict == MappingVerdict::pass) {
        report << "PASS\n";
    } else if (judgement.verdict == MappingVerdict::listed_miss) {
        report << "MISS (listed, cell";
        for (std::size_t i = 0; i < judgement.listed_cells.size(); ++i)
            report << (i == 0 ? (judgement.listed_cells.size() > 1 ? "s " : " ") : ", ") << judgement.listed_cells[i];
        report << ")\n";
    } else {
        report << "FAIL\n";
        for (const auto& reason : judgement.reasons) report << "  " << reason << "\n";
    }

    std::cout << report.str();
    std::ofstream file(folder + "/report.txt");
    file << report.str();
    if (!file) throw std::runtime_error("cannot write " + folder + "/report.txt");
    return judgement.verdict != MappingVerdict::fail;
}

}  // namespace approxeffort
