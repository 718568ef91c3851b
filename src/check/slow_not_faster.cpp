// ============================================================================
// slow_not_faster.cpp : slow3s entries against their tt entries
// ============================================================================
#include "check/slow_not_faster.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <stdexcept>

namespace approxeffort {

namespace {

const char* table_kinds[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// cells by name; a repeated name throws
std::map<std::string, const LibertyGroup*> by_name(const LibertyGroup& parent, const std::string& type,
                                                   const std::string& where) {
    std::map<std::string, const LibertyGroup*> groups;
    for (const LibertyGroup* group : find_groups(parent, type)) {
        if (group->args.size() != 1) throw std::runtime_error(where + ": " + type + " group without one name");
        if (!groups.emplace(group->args[0], group).second)
            throw std::runtime_error(where + ": " + type + " " + group->args[0] + " appears twice");
    }
    return groups;
}

// timing groups of an output pin by related pin and sense
std::map<std::string, const LibertyGroup*> timing_groups(const LibertyGroup& pin, const std::string& where) {
    std::map<std::string, const LibertyGroup*> groups;
    for (const LibertyGroup* timing : find_groups(pin, "timing")) {
        const std::string key = simple_value(*timing, "related_pin") + " " + simple_value(*timing, "timing_sense");
        if (!groups.emplace(key, timing).second)
            throw std::runtime_error(where + ": timing group " + key + " appears twice");
    }
    return groups;
}

struct Values {
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> rows;
};

Values table_values(const LibertyGroup& timing, const std::string& kind, const std::string& where) {
    const auto tables = find_groups(timing, kind);
    if (tables.size() != 1) throw std::runtime_error(where + ": " + std::to_string(tables.size()) + " " + kind + " tables");
    const LibertyGroup& table = *tables[0];
    Values values;
    values.index_1 = parse_liberty_list(complex_args(table, "index_1").at(0), where + " " + kind + " index_1");
    values.index_2 = parse_liberty_list(complex_args(table, "index_2").at(0), where + " " + kind + " index_2");
    for (const std::string& row : complex_args(table, "values")) {
        values.rows.push_back(parse_liberty_list(row, where + " " + kind + " values"));
        if (values.rows.back().size() != values.index_2.size())
            throw std::runtime_error(where + ": " + kind + " row of " + std::to_string(values.rows.back().size()) +
                                     " values for " + std::to_string(values.index_2.size()) + " loads");
    }
    if (values.rows.size() != values.index_1.size())
        throw std::runtime_error(where + ": " + kind + " has " + std::to_string(values.rows.size()) + " rows for " +
                                 std::to_string(values.index_1.size()) + " slews");
    for (const auto& row : values.rows)
        for (double value : row)
            if (!std::isfinite(value)) throw std::runtime_error(where + ": " + kind + " holds a value that is no number");
    return values;
}

void require_same_keys(const std::map<std::string, const LibertyGroup*>& tt,
                       const std::map<std::string, const LibertyGroup*>& slow, const std::string& what) {
    for (const auto& [key, group] : tt)
        if (!slow.count(key)) throw std::runtime_error(what + " " + key + " is in the tt library only");
    for (const auto& [key, group] : slow)
        if (!tt.count(key)) throw std::runtime_error(what + " " + key + " is in the slow library only");
}

}  // namespace

SlowComparison slow_not_faster(const LibertyGroup& tt, const LibertyGroup& slow) {
    if (simple_value(tt, "time_unit") != simple_value(slow, "time_unit"))
        throw std::runtime_error("the tt and slow libraries differ in time_unit");
    if (complex_args(tt, "capacitive_load_unit") != complex_args(slow, "capacitive_load_unit"))
        throw std::runtime_error("the tt and slow libraries differ in capacitive_load_unit");

    SlowComparison result;
    const auto tt_cells = by_name(tt, "cell", "tt library");
    const auto slow_cells = by_name(slow, "cell", "slow library");
    if (slow_cells.empty()) throw std::runtime_error("the slow library holds no cell");
    require_same_keys(tt_cells, slow_cells, "cell");
    for (const auto& [cell, slow_cell] : slow_cells) {
        const auto tt_pins = by_name(*tt_cells.at(cell), "pin", cell);
        const auto slow_pins = by_name(*slow_cell, "pin", cell);
        require_same_keys(tt_pins, slow_pins, cell + " pin");
        for (const auto& [pin, slow_pin] : slow_pins) {
            const auto tt_timing = timing_groups(*tt_pins.at(pin), cell + " " + pin);
            const auto slow_timing = timing_groups(*slow_pin, cell + " " + pin);
            require_same_keys(tt_timing, slow_timing, cell + " " + pin + " timing group");
            for (const auto& [key, slow_group] : slow_timing) {
                const std::string where = cell + " " + key + " -> " + pin;
                for (const char* kind : table_kinds) {
                    const Values a = table_values(*tt_timing.at(key), kind, "tt " + where);
                    const Values b = table_values(*slow_group, kind, "slow " + where);
                    if (a.index_1 != b.index_1 || a.index_2 != b.index_2)
                        throw std::runtime_error(where + ": " + kind + " indexes differ between tt and slow");
                    std::optional<FasterEntry> least;
                    for (std::size_t i = 0; i < a.rows.size(); ++i)
                        for (std::size_t j = 0; j < a.rows[i].size(); ++j) {
                            const FasterEntry entry{cell, simple_value(*slow_group, "related_pin"), pin,
                                                    simple_value(*slow_group, "timing_sense"), kind, a.index_1[i],
                                                    a.index_2[j], a.rows[i][j], b.rows[i][j]};
                            if (entry.slow < entry.tt) result.faster.push_back(entry);
                            if (!least || entry.slow - entry.tt < least->slow - least->tt) least = entry;
                        }
                    result.least.push_back(*least);
                }
            }
        }
    }
    return result;
}

std::string format_faster(const FasterEntry& entry) {
    char line[320];
    std::snprintf(line, sizeof line, "%s %s -> %s %s %s at %.6g, %.6g: slow3s %.6g, tt %.6g, slow3s minus tt %.4g",
                  entry.cell.c_str(), entry.related_pin.c_str(), entry.output.c_str(), entry.timing_sense.c_str(),
                  entry.table.c_str(), entry.index_1, entry.index_2, entry.slow, entry.tt, entry.slow - entry.tt);
    return line;
}

}  // namespace approxeffort
