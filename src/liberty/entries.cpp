// ============================================================================
// entries.cpp : one timing table of a parsed Liberty library
// ============================================================================
#include "liberty/entries.hpp"

#include <cmath>
#include <stdexcept>

namespace approxeffort {

namespace {

const LibertyGroup& only(const std::vector<const LibertyGroup*>& groups, const std::string& what) {
    if (groups.size() != 1)
        throw std::runtime_error(what + ": " + std::to_string(groups.size()) + " found, one expected");
    return *groups[0];
}

std::vector<const LibertyGroup*> named(const LibertyGroup& parent, const std::string& type, const std::string& name) {
    std::vector<const LibertyGroup*> found;
    for (const LibertyGroup* group : find_groups(parent, type))
        if (group->args.size() == 1 && group->args[0] == name) found.push_back(group);
    return found;
}

std::size_t index_of(const std::vector<double>& axis, double value, const std::string& what) {
    for (std::size_t k = 0; k < axis.size(); ++k)
        if (std::fabs(axis[k] - value) <= 1e-9 * std::fmax(std::fabs(axis[k]), std::fabs(value))) return k;
    throw std::runtime_error(what + " " + std::to_string(value) + " is no index point of the table");
}

}  // namespace

Table2 liberty_table(const LibertyGroup& library, const std::string& cell, const std::string& output,
                     const std::string& related_pin, const std::string& timing_sense, const std::string& kind) {
    if (simple_value(library, "time_unit") != "1ns")
        throw std::runtime_error("library time_unit " + simple_value(library, "time_unit") + " is not 1ns");
    const auto& load_unit = complex_args(library, "capacitive_load_unit");
    if (load_unit.size() != 2 || parse_liberty_number(load_unit[0], "capacitive_load_unit") != 1.0 ||
        (load_unit[1] != "pf" && load_unit[1] != "pF"))
        throw std::runtime_error("library capacitive_load_unit is not 1 pF");

    const std::string where = cell + " " + related_pin + " -> " + output + " " + timing_sense + " " + kind;
    const LibertyGroup& cell_group = only(named(library, "cell", cell), "cell " + cell);
    const LibertyGroup& pin = only(named(cell_group, "pin", output), where + ", pin");
    std::vector<const LibertyGroup*> timings;
    for (const LibertyGroup* timing : find_groups(pin, "timing"))
        if (simple_value(*timing, "related_pin") == related_pin && simple_value(*timing, "timing_sense") == timing_sense)
            timings.push_back(timing);
    const LibertyGroup& table = only(find_groups(only(timings, where + ", timing group"), kind), where);

    Table2 result;
    result.grid.slews_ns = parse_liberty_list(complex_args(table, "index_1").at(0), where + " index_1");
    result.grid.loads_pf = parse_liberty_list(complex_args(table, "index_2").at(0), where + " index_2");
    for (const std::string& row : complex_args(table, "values"))
        result.values.push_back(parse_liberty_list(row, where + " values"));
    try {
        result.validate();
    } catch (const std::exception& error) {
        throw std::runtime_error(where + ": " + error.what());
    }
    return result;
}

double table_entry(const Table2& table, double slew_ns, double load_pf) {
    return table.values.at(index_of(table.grid.slews_ns, slew_ns, "slew"))
        .at(index_of(table.grid.loads_pf, load_pf, "load"));
}

}  // namespace approxeffort
