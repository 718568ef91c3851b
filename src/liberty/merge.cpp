// ============================================================================
// merge.cpp : join per-cell libraries into one library
// ============================================================================
#include "liberty/merge.hpp"

#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>

namespace approxeffort {

namespace {

struct SplitLibrary {
    LibertyGroup header;  // no name, cells or templates
    std::vector<LibertyGroup> templates;
    std::vector<LibertyGroup> cells;
};

SplitLibrary split(LibertyGroup library) {
    SplitLibrary parts;
    for (LibertyGroup& group : library.groups) {
        if (group.type == "cell") {
            parts.cells.push_back(std::move(group));
        } else if (group.type == "lu_table_template") {
            parts.templates.push_back(std::move(group));
        } else {
            parts.header.groups.push_back(std::move(group));
        }
    }
    parts.header.type = library.type;
    parts.header.simple = std::move(library.simple);
    parts.header.complex = std::move(library.complex);
    return parts;
}

std::string first_name(const LibertyGroup& group) {
    return group.args.empty() ? std::string() : group.args.front();
}

// Name of the first header entry that differs, for the error message.
std::string first_difference(const LibertyGroup& left, const LibertyGroup& right) {
    const std::size_t simple_count = std::min(left.simple.size(), right.simple.size());
    for (std::size_t i = 0; i < simple_count; ++i) {
        if (left.simple[i] != right.simple[i]) {
            return "attribute '" + left.simple[i].first + "'";
        }
    }
    const std::size_t complex_count = std::min(left.complex.size(), right.complex.size());
    for (std::size_t i = 0; i < complex_count; ++i) {
        if (left.complex[i] != right.complex[i]) {
            return "attribute '" + left.complex[i].first + "'";
        }
    }
    const std::size_t group_count = std::min(left.groups.size(), right.groups.size());
    for (std::size_t i = 0; i < group_count; ++i) {
        if (left.groups[i] != right.groups[i]) {
            return "group '" + left.groups[i].type + " " + first_name(left.groups[i]) + "'";
        }
    }
    return "number of attributes or groups";
}

}  // namespace

std::string merge_libraries(const std::vector<std::string>& texts, const std::string& library_name,
                            const std::vector<std::string>& comments) {
    if (texts.empty()) {
        throw std::runtime_error("merge needs at least one library");
    }
    if (library_name.empty() || library_name.find_first_of("\"\n") != std::string::npos) {
        throw std::runtime_error("merged library name '" + library_name + "' is not usable");
    }

    std::vector<LibertyGroup> first_groups;
    LibertyGroup header;
    std::vector<LibertyGroup> templates;
    std::vector<LibertyGroup> cells;
    std::set<std::string> cell_names;

    for (std::size_t i = 0; i < texts.size(); ++i) {
        const std::string source = "library text " + std::to_string(i + 1);
        LibertyGroup library = parse_liberty(texts[i], source);
        if (library.type != "library") {
            throw std::runtime_error(source + ": top-level group is '" + library.type + "', not 'library'");
        }
        if (i == 0) {
            first_groups = library.groups;
        }
        SplitLibrary parts = split(std::move(library));

        // header
        if (i == 0) {
            header = parts.header;
        } else if (parts.header != header) {
            throw std::runtime_error(source + ": header differs from library text 1 in " +
                                     first_difference(header, parts.header));
        }

        // template union
        for (LibertyGroup& shape : parts.templates) {
            bool known = false;
            for (const LibertyGroup& existing : templates) {
                if (first_name(existing) != first_name(shape)) {
                    continue;
                }
                if (existing != shape) {
                    throw std::runtime_error(source + ": lu_table_template '" + first_name(shape) +
                                             "' differs from an earlier one of the same name");
                }
                known = true;
            }
            if (!known) {
                templates.push_back(std::move(shape));
            }
        }

        // cells
        for (LibertyGroup& cell : parts.cells) {
            if (!cell_names.insert(first_name(cell)).second) {
                throw std::runtime_error(source + ": cell '" + first_name(cell) + "' is already in the merge");
            }
            cells.push_back(std::move(cell));
        }
    }

    // Templates go where the first library had its first one, ahead of the
    // driver waveform that refers to them.
    LibertyGroup merged;
    merged.type = "library";
    merged.args = {library_name};
    merged.simple = header.simple;
    merged.complex = header.complex;
    bool placed = false;
    for (const LibertyGroup& group : first_groups) {
        if (group.type == "cell") {
            continue;
        }
        if (!placed && (group.type == "lu_table_template" || group.type == "normalized_driver_waveform")) {
            merged.groups.insert(merged.groups.end(), templates.begin(), templates.end());
            placed = true;
        }
        if (group.type != "lu_table_template") {
            merged.groups.push_back(group);
        }
    }
    if (!placed) {
        merged.groups.insert(merged.groups.end(), templates.begin(), templates.end());
    }
    merged.groups.insert(merged.groups.end(), cells.begin(), cells.end());

    return format_liberty_comments(comments) + format_liberty(merged);
}

}  // namespace approxeffort
