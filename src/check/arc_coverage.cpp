// ============================================================================
// arc_coverage.cpp : written timing arcs against recognised groups
// ============================================================================
#include "check/arc_coverage.hpp"

#include <algorithm>
#include <cctype>
#include <exception>
#include <set>
#include <sstream>
#include <tuple>

#include "liberty/parser.hpp"

namespace approxeffort {

namespace {

using ArcKey = std::tuple<std::string, std::string, std::string>;

std::string arc_label(const ArcKey& key) {
    return std::get<0>(key) + "-" + std::get<1>(key) + ":" + std::get<2>(key);
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

// why a library arc is not a recognised group
std::string unrecognised_reason(const ArcKey& key, const Recognition& recognition) {
    const auto& [related, output, sense] = key;
    if (!contains(recognition.ports.inputs, related)) return "related pin " + related + " is not a recognised input";
    if (!contains(recognition.ports.outputs, output)) return "pin " + output + " is not a recognised output";
    std::string senses;
    for (const auto& group : recognition.groups)
        if (group.related_pin == related && group.output == output)
            senses += (senses.empty() ? "" : " and ") + sense_name(group.sense);
    if (senses.empty()) return "recognition has no arc from " + related + " to " + output;
    return "timing group has sense " + sense + ", recognition gives " + senses;
}

// one library against the recognitions
void compare_library(const CoverageLibrary& library, const std::map<std::string, Recognition>& recognitions,
                     std::vector<std::string>& faults) {
    faults.insert(faults.end(), library.faults.begin(), library.faults.end());
    for (const auto& cell : library.cells) {
        const std::string where = library.file + ": " + cell.name;
        const auto found = recognitions.find(cell.name);
        if (found == recognitions.end()) {
            faults.push_back(where + ": cell has no recognition");
            continue;
        }
        const Recognition& recognition = found->second;

        std::map<ArcKey, int> written;
        for (const auto& arc : cell.arcs) ++written[{arc.related_pin, arc.output, arc.sense}];
        std::set<ArcKey> recognised;
        for (const auto& group : recognition.groups) {
            const ArcKey key{group.related_pin, group.output, sense_name(group.sense)};
            if (recognised.insert(key).second && written.count(key) == 0)
                faults.push_back(where + ": " + arc_label(key) + ": recognised group has no timing group");
        }
        for (const auto& [key, count] : written) {
            if (count > 1)
                faults.push_back(where + ": " + arc_label(key) + ": timing group appears " + std::to_string(count) +
                                 " times");
            if (recognised.count(key) == 0)
                faults.push_back(where + ": " + arc_label(key) + ": " + unrecognised_reason(key, recognition));
        }
    }
}

// cell -> first library file holding it
std::map<std::string, std::string> cells_of(const std::vector<CoverageLibrary>& libraries) {
    std::map<std::string, std::string> cells;
    for (const auto& library : libraries)
        for (const auto& cell : library.cells) cells.emplace(cell.name, library.file);
    return cells;
}

}  // namespace

// ============================================================================
// library arcs
// ============================================================================

CoverageLibrary unreadable_library(const std::string& file, const std::string& reason) {
    CoverageLibrary library;
    library.file = file;
    library.faults.push_back(file + ": cannot be read: " + reason);
    return library;
}

CoverageLibrary read_coverage_library(const std::string& text, const std::string& file) {
    CoverageLibrary library;
    library.file = file;
    LibertyGroup top;
    try {
        top = parse_liberty(text, file);
    } catch (const std::exception& error) {
        library.faults.push_back(file + ": does not parse: " + error.what());
        return library;
    }
    if (top.type != "library") {
        library.faults.push_back(file + ": top group is " + top.type + ", not library");
        return library;
    }
    const auto cells = find_groups(top, "cell");
    if (cells.empty()) library.faults.push_back(file + ": library holds no cell");

    std::set<std::string> names;
    for (const LibertyGroup* cell : cells) {
        if (cell->args.size() != 1 || cell->args.front().empty()) {
            library.faults.push_back(file + ": cell group without one name");
            continue;
        }
        const std::string& name = cell->args.front();
        if (!names.insert(name).second) {
            library.faults.push_back(file + ": " + name + ": cell appears more than once");
            continue;
        }
        LibraryCell entry;
        entry.name = name;
        for (const LibertyGroup* pin : find_groups(*cell, "pin")) {
            const std::string output = pin->args.size() == 1 ? pin->args.front() : "";
            for (const LibertyGroup* timing : find_groups(*pin, "timing")) {
                if (output.empty()) {
                    library.faults.push_back(file + ": " + name + ": timing group in a pin group without one name");
                    continue;
                }
                try {
                    entry.arcs.push_back(
                        {simple_value(*timing, "related_pin"), output, simple_value(*timing, "timing_sense")});
                } catch (const std::exception& error) {
                    library.faults.push_back(file + ": " + name + ": pin " + output + ": " + error.what());
                }
            }
        }
        library.cells.push_back(entry);
    }
    return library;
}

// ============================================================================
// pending rows
// ============================================================================

std::vector<std::pair<std::string, std::string>> pending_rows(const std::string& text) {
    std::vector<std::pair<std::string, std::string>> rows;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key)) continue;
        std::string reason;
        std::getline(words >> std::ws, reason);
        rows.emplace_back(key, reason);
    }
    return rows;
}

bool gives_figure(const std::string& reason) {
    auto word_char = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };
    auto digit = [](char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; };
    for (std::size_t i = 0; i < reason.size(); ++i) {
        if (!digit(reason[i]) || (i > 0 && (word_char(reason[i - 1]) || reason[i - 1] == '.'))) continue;
        std::size_t end = i;
        while (end < reason.size() && digit(reason[end])) ++end;
        if (end + 1 < reason.size() && reason[end] == '.' && digit(reason[end + 1])) return true;
        i = end;
    }
    return false;
}

// ============================================================================
// comparison
// ============================================================================

std::vector<std::string> arc_coverage_faults(const std::vector<CoverageLibrary>& tt,
                                             const std::vector<CoverageLibrary>& slow3s,
                                             const std::map<std::string, Recognition>& recognitions,
                                             const std::vector<std::pair<std::string, std::string>>& pending) {
    std::vector<std::string> faults;
    if (tt.empty()) faults.push_back("no tt library given");
    if (slow3s.empty()) faults.push_back("no slow3s library given");
    for (const auto& library : tt) compare_library(library, recognitions, faults);
    for (const auto& library : slow3s) compare_library(library, recognitions, faults);

    // tt cells in slow3s, or listed as slow3s misses with a figure
    const auto tt_cells = cells_of(tt);
    const auto slow_cells = cells_of(slow3s);
    for (const auto& [cell, file] : tt_cells) {
        const std::string where = file + ": " + cell;
        const std::string prefix = "miss:" + cell + ":slow3s:";
        const auto recognition = recognitions.find(cell);
        std::vector<std::string> listed;
        bool excused = false;
        for (const auto& [key, reason] : pending) {
            if (key.rfind(prefix, 0) != 0) continue;
            listed.push_back(key);
            bool names_group = false;
            if (recognition != recognitions.end())
                for (const auto& group : recognition->second.groups)
                    names_group |= key.substr(prefix.size()) ==
                                   group.related_pin + "-" + group.output + ":" + sense_name(group.sense);
            if (!names_group) faults.push_back(where + ": signoff/pending row " + key + " names no recognised group");
            if (!gives_figure(reason))
                faults.push_back(where + ": signoff/pending row " + key + " gives no measured figure");
            excused |= names_group && gives_figure(reason);
        }
        if (slow_cells.count(cell) != 0) {
            for (const auto& key : listed)
                faults.push_back(where + ": in a slow3s library though signoff/pending lists " + key);
        } else if (!excused) {
            faults.push_back(where + ": in no slow3s library and signoff/pending holds no row " + prefix +
                             "PIN-OUT:SENSE with a figure");
        }
    }
    for (const auto& [cell, file] : slow_cells)
        if (tt_cells.count(cell) == 0) faults.push_back(file + ": " + cell + ": in no tt library");
    return faults;
}

}  // namespace approxeffort
