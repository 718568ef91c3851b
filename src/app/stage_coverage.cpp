// ============================================================================
// stage_coverage.cpp : arc coverage of the written libraries
// ============================================================================
#include "app/stage_coverage.hpp"

#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "app/flow.hpp"
#include "check/arc_coverage.hpp"
#include "liberty/parser.hpp"

namespace approxeffort {

namespace {

std::vector<CoverageLibrary> read_libraries(const std::vector<std::string>& files) {
    std::vector<CoverageLibrary> libraries;
    for (const auto& file : files) {
        std::string text;
        try {
            text = read_liberty_text(file);
        } catch (const std::exception& error) {
            libraries.push_back(unreadable_library(file, error.what()));
            continue;
        }
        libraries.push_back(read_coverage_library(text, file));
    }
    return libraries;
}

}  // namespace

bool stage_coverage(const Workspace& ws, const std::vector<std::string>& tt_files,
                    const std::vector<std::string>& slow3s_files) {
    const auto tt = read_libraries(tt_files);
    const auto slow3s = read_libraries(slow3s_files);

    // recognition of every cell written
    std::set<std::string> cells;
    for (const auto* libraries : {&tt, &slow3s})
        for (const auto& library : *libraries)
            for (const auto& cell : library.cells) cells.insert(cell.name);
    std::map<std::string, Recognition> recognitions;
    std::vector<std::string> notes;
    for (const auto& cell : cells) {
        try {
            recognitions.emplace(cell, load_recognition(ws, cell));
        } catch (const std::exception& error) {
            notes.push_back(cell + ": " + error.what());
        }
    }

    // pending list
    std::vector<std::string> faults;
    const std::string pending_path = ws.root + "/signoff/pending";
    std::ifstream pending_file(pending_path);
    std::ostringstream pending_text;
    if (!pending_file) faults.push_back("cannot read " + pending_path);
    else pending_text << pending_file.rdbuf();

    const auto found = arc_coverage_faults(tt, slow3s, recognitions, pending_rows(pending_text.str()));
    faults.insert(faults.end(), found.begin(), found.end());

    // report
    std::cout << "approxeffort arc coverage\n";
    char line[512];
    std::snprintf(line, sizeof line, "%-8s %6s %6s  %s\n", "corner", "cells", "arcs", "library");
    std::cout << line;
    auto list = [&](const std::vector<CoverageLibrary>& libraries, const char* corner) {
        for (const auto& library : libraries) {
            std::size_t arcs = 0;
            for (const auto& cell : library.cells) arcs += cell.arcs.size();
            std::snprintf(line, sizeof line, "%-8s %6zu %6zu  %s\n", corner, library.cells.size(), arcs,
                          library.file.c_str());
            std::cout << line;
        }
    };
    list(tt, "tt");
    list(slow3s, "slow3s");
    for (const auto& note : notes) std::cout << "recognition not read, " << note << "\n";
    std::cout << faults.size() << (faults.size() == 1 ? " fault" : " faults") << "\n";
    for (const auto& fault : faults) std::cout << "  " << fault << "\n";
    return faults.empty();
}

bool stage_coverage(const Workspace& ws, const std::vector<std::string>& arguments) {
    std::vector<std::string> tt_files, slow3s_files;
    std::vector<std::string>* target = nullptr;
    for (const auto& argument : arguments) {
        if (argument == "--tt") target = &tt_files;
        else if (argument == "--slow3s") target = &slow3s_files;
        else if (target == nullptr) throw std::runtime_error("coverage takes --tt LIB... --slow3s LIB...");
        else target->push_back(argument);
    }
    return stage_coverage(ws, tt_files, slow3s_files);
}

}  // namespace approxeffort
