// ============================================================================
// header.cpp : copy header attributes and table indexes from the kit
// ============================================================================
#include "common/text.hpp"
#include "liberty/header.hpp"

#include "liberty/parser.hpp"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace approxeffort {

namespace {

double number_attribute(const LibertyGroup& group, const std::string& name) {
    return parse_liberty_number(simple_value(group, name), name);
}

std::vector<double> single_list(const LibertyGroup& group, const std::string& name, const std::string& where) {
    const std::vector<std::string>& args = complex_args(group, name);
    if (args.size() != 1) {
        throw std::runtime_error(where + ": " + name + " must hold one quoted list");
    }
    return parse_liberty_list(args.front(), where + " " + name);
}

const LibertyGroup& unique_group(const LibertyGroup& parent, const std::string& type, const std::string& name) {
    const LibertyGroup* found = nullptr;
    for (const LibertyGroup* group : find_groups(parent, type)) {
        if (group->args.size() != 1 || group->args.front() != name) {
            continue;
        }
        if (found != nullptr) {
            throw std::runtime_error(type + " '" + name + "' appears more than once");
        }
        found = group;
    }
    if (found == nullptr) {
        throw std::runtime_error(type + " '" + name + "' is missing");
    }
    return *found;
}

CapacitiveLoadUnit read_capacitive_unit(const LibertyGroup& library) {
    const std::vector<std::string>& args = complex_args(library, "capacitive_load_unit");
    if (args.size() != 2) {
        throw std::runtime_error("capacitive_load_unit must have a value and a unit");
    }
    CapacitiveLoadUnit unit;
    unit.value = parse_liberty_number(args[0], "capacitive_load_unit");
    unit.unit = lower_case(args[1]);
    capacitive_unit_in_pf(unit);
    return unit;
}

void check_index(const std::vector<double>& index, const std::string& what) {
    for (std::size_t i = 0; i < index.size(); ++i) {
        if (!(index[i] > 0.0) || (i > 0 && !(index[i] > index[i - 1]))) {
            throw std::runtime_error(what + " must be positive and strictly increasing");
        }
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------------

double time_unit_in_ns(const std::string& time_unit) {
    const std::string text = lower_case(time_unit);
    std::size_t split = 0;
    while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.')) {
        ++split;
    }
    if (split == 0 || split == text.size()) {
        throw std::runtime_error("time_unit '" + time_unit + "' is not a number with a unit");
    }
    const double count = parse_liberty_number(text.substr(0, split), "time_unit");
    const std::string suffix = text.substr(split);

    double scale = 0.0;
    if (suffix == "ps") {
        scale = 1e-3;
    } else if (suffix == "ns") {
        scale = 1.0;
    } else if (suffix == "us") {
        scale = 1e3;
    } else {
        throw std::runtime_error("time_unit '" + time_unit + "' has an unknown unit");
    }
    if (!(count > 0.0)) {
        throw std::runtime_error("time_unit '" + time_unit + "' must be positive");
    }
    return count * scale;
}

double capacitive_unit_in_pf(const CapacitiveLoadUnit& unit) {
    if (!(unit.value > 0.0)) {
        throw std::runtime_error("capacitive_load_unit value must be positive");
    }
    const std::string name = lower_case(unit.unit);
    if (name == "pf") {
        return unit.value;
    }
    if (name == "ff") {
        return unit.value * 1e-3;
    }
    throw std::runtime_error("capacitive_load_unit has an unknown unit '" + unit.unit + "'");
}

// ----------------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------------

LibraryHeader read_header(const std::string& kit_liberty_path) {
    const std::string text = read_liberty_text(kit_liberty_path);
    const LibertyGroup library = parse_library_head(text, kit_liberty_path);

    try {
        LibraryHeader header;

        // units
        header.delay_model = simple_value(library, "delay_model");
        header.time_unit = simple_value(library, "time_unit");
        time_unit_in_ns(header.time_unit);
        header.voltage_unit = simple_value(library, "voltage_unit");
        header.current_unit = simple_value(library, "current_unit");
        header.pulling_resistance_unit = simple_value(library, "pulling_resistance_unit");
        header.leakage_power_unit = simple_value(library, "leakage_power_unit");
        header.capacitive_load_unit = read_capacitive_unit(library);

        // thresholds
        header.input_threshold_pct_rise = number_attribute(library, "input_threshold_pct_rise");
        header.input_threshold_pct_fall = number_attribute(library, "input_threshold_pct_fall");
        header.output_threshold_pct_rise = number_attribute(library, "output_threshold_pct_rise");
        header.output_threshold_pct_fall = number_attribute(library, "output_threshold_pct_fall");
        header.slew_lower_threshold_pct_rise = number_attribute(library, "slew_lower_threshold_pct_rise");
        header.slew_lower_threshold_pct_fall = number_attribute(library, "slew_lower_threshold_pct_fall");
        header.slew_upper_threshold_pct_rise = number_attribute(library, "slew_upper_threshold_pct_rise");
        header.slew_upper_threshold_pct_fall = number_attribute(library, "slew_upper_threshold_pct_fall");
        header.slew_derate_from_library = number_attribute(library, "slew_derate_from_library");

        // nominal corner and defaults
        header.nom_process = number_attribute(library, "nom_process");
        header.nom_temperature = number_attribute(library, "nom_temperature");
        header.nom_voltage = number_attribute(library, "nom_voltage");
        header.default_max_transition = number_attribute(library, "default_max_transition");
        header.default_input_pin_cap = number_attribute(library, "default_input_pin_cap");
        header.default_output_pin_cap = number_attribute(library, "default_output_pin_cap");
        header.default_inout_pin_cap = number_attribute(library, "default_inout_pin_cap");
        header.default_fanout_load = number_attribute(library, "default_fanout_load");
        header.default_cell_leakage_power = number_attribute(library, "default_cell_leakage_power");
        header.default_leakage_power_density = number_attribute(library, "default_leakage_power_density");

        // operating conditions
        header.default_operating_conditions = simple_value(library, "default_operating_conditions");
        const LibertyGroup& conditions =
            unique_group(library, "operating_conditions", header.default_operating_conditions);
        header.operating_conditions.name = header.default_operating_conditions;
        header.operating_conditions.process = number_attribute(conditions, "process");
        header.operating_conditions.temperature = number_attribute(conditions, "temperature");
        header.operating_conditions.voltage = number_attribute(conditions, "voltage");
        header.operating_conditions.tree_type = simple_value(conditions, "tree_type");

        // supplies
        for (const auto& [name, args] : library.complex) {
            if (name != "voltage_map") {
                continue;
            }
            if (args.size() != 2) {
                throw std::runtime_error("voltage_map must have a name and a voltage");
            }
            header.voltage_map.push_back({args[0], parse_liberty_number(args[1], "voltage_map " + args[0])});
        }
        if (header.voltage_map.empty()) {
            throw std::runtime_error("attribute 'voltage_map' is missing from library");
        }

        if (has_simple(library, "driver_model")) {
            header.driver_model = simple_value(library, "driver_model");
        }
        if (has_simple(library, "in_place_swap_mode")) {
            header.in_place_swap_mode = simple_value(library, "in_place_swap_mode");
        }

        // driver waveform and its template
        const auto waveforms = find_groups(library, "normalized_driver_waveform");
        if (waveforms.size() != 1) {
            throw std::runtime_error("expected one normalized_driver_waveform group, found " +
                                     std::to_string(waveforms.size()));
        }
        const LibertyGroup& waveform = *waveforms.front();
        if (waveform.args.size() != 1) {
            throw std::runtime_error("normalized_driver_waveform must name its template");
        }
        DriverWaveform& driver = header.normalized_driver_waveform;
        driver.template_name = waveform.args.front();
        driver.driver_waveform_name = simple_value(waveform, "driver_waveform_name");
        driver.index_1 = single_list(waveform, "index_1", "normalized_driver_waveform");
        driver.index_2 = single_list(waveform, "index_2", "normalized_driver_waveform");
        for (const std::string& row : complex_args(waveform, "values")) {
            driver.values.push_back(parse_liberty_list(row, "normalized_driver_waveform values"));
        }
        if (driver.values.size() != driver.index_1.size()) {
            throw std::runtime_error("normalized_driver_waveform has " + std::to_string(driver.values.size()) +
                                     " rows for " + std::to_string(driver.index_1.size()) + " index_1 points");
        }
        for (const auto& row : driver.values) {
            if (row.size() != driver.index_2.size()) {
                throw std::runtime_error("normalized_driver_waveform row length differs from index_2");
            }
        }

        const LibertyGroup& shape = unique_group(library, "lu_table_template", driver.template_name);
        TableTemplate& table = header.driver_waveform_template;
        table.name = driver.template_name;
        table.variable_1 = simple_value(shape, "variable_1");
        table.variable_2 = simple_value(shape, "variable_2");
        table.index_1 = single_list(shape, "index_1", "lu_table_template " + table.name);
        table.index_2 = single_list(shape, "index_2", "lu_table_template " + table.name);

        return header;
    } catch (const std::exception& error) {
        throw std::runtime_error(kit_liberty_path + ": " + error.what());
    }
}

// ----------------------------------------------------------------------------
// Cell index
// ----------------------------------------------------------------------------

CellIndex read_cell_index(const std::string& kit_liberty_path, const std::string& cell,
                          const std::string& output_pin) {
    const std::string text = read_liberty_text(kit_liberty_path);
    const LibertyGroup library = parse_library_head(text, kit_liberty_path);
    const std::string where = kit_liberty_path + ": cell '" + cell + "' pin '" + output_pin + "'";

    double time_scale = 0.0;
    double load_scale = 0.0;
    try {
        time_scale = time_unit_in_ns(simple_value(library, "time_unit"));
        load_scale = capacitive_unit_in_pf(read_capacitive_unit(library));
    } catch (const std::exception& error) {
        throw std::runtime_error(kit_liberty_path + ": " + error.what());
    }

    const LibertyGroup group = parse_cell(text, cell, kit_liberty_path);
    const LibertyGroup* pin = nullptr;
    for (const LibertyGroup* candidate : find_groups(group, "pin")) {
        if (std::find(candidate->args.begin(), candidate->args.end(), output_pin) != candidate->args.end()) {
            if (pin != nullptr) {
                throw std::runtime_error(where + ": pin appears more than once");
            }
            pin = candidate;
        }
    }
    if (pin == nullptr) {
        throw std::runtime_error(where + ": pin not found");
    }

    // first cell_rise, else first cell_fall
    const LibertyGroup* table = nullptr;
    for (const std::string kind : {"cell_rise", "cell_fall"}) {
        for (const LibertyGroup* timing : find_groups(*pin, "timing")) {
            const auto tables = find_groups(*timing, kind);
            if (!tables.empty()) {
                table = tables.front();
                break;
            }
        }
        if (table != nullptr) {
            break;
        }
    }
    if (table == nullptr) {
        throw std::runtime_error(where + ": no cell_rise or cell_fall table");
    }

    CellIndex index;
    try {
        index.slews_ns = single_list(*table, "index_1", table->type);
        index.loads_pf = single_list(*table, "index_2", table->type);
    } catch (const std::exception& error) {
        throw std::runtime_error(where + ": " + error.what());
    }
    for (double& slew : index.slews_ns) {
        slew *= time_scale;
    }
    for (double& load : index.loads_pf) {
        load *= load_scale;
    }
    check_index(index.slews_ns, where + " slew index");
    check_index(index.loads_pf, where + " load index");
    return index;
}

}  // namespace approxeffort
