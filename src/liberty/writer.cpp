// ============================================================================
// writer.cpp : whole Liberty library from characterised cells
// ============================================================================
#include "liberty/writer.hpp"

#include "liberty/parser.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

namespace approxeffort {

namespace {

// ----------------------------------------------------------------------------
// Numbers and names
// ----------------------------------------------------------------------------

std::string number(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

std::string number_list(const std::vector<double>& values, double scale) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i > 0) {
            text += ", ";
        }
        text += number(values[i] * scale);
    }
    return text;
}

void check_text(const std::string& name, const std::string& what) {
    if (name.empty()) {
        throw std::runtime_error(what + " is empty");
    }
    if (name.find_first_of("\"\n") != std::string::npos) {
        throw std::runtime_error(what + " '" + name + "' holds a quote or a line break");
    }
}

void check_finite(double value, const std::string& what) {
    if (!std::isfinite(value)) {
        throw std::runtime_error(what + " is not finite");
    }
}

void check_index(const std::vector<double>& index, const std::string& what) {
    if (index.empty()) {
        throw std::runtime_error(what + " is empty");
    }
    for (std::size_t i = 0; i < index.size(); ++i) {
        check_finite(index[i], what);
        if (!(index[i] > 0.0)) {
            throw std::runtime_error(what + " holds a value that is not positive");
        }
        if (i > 0 && !(index[i] > index[i - 1])) {
            throw std::runtime_error(what + " is not strictly increasing");
        }
    }
}

void check_table(const Table& table, const std::string& what) {
    check_index(table.index_1_ns, what + " index_1");
    check_index(table.index_2_pf, what + " index_2");
    if (table.values_ns.size() != table.index_1_ns.size()) {
        throw std::runtime_error(what + " has " + std::to_string(table.values_ns.size()) + " rows for " +
                                 std::to_string(table.index_1_ns.size()) + " index_1 points");
    }
    for (const auto& row : table.values_ns) {
        if (row.size() != table.index_2_pf.size()) {
            throw std::runtime_error(what + " has a row of " + std::to_string(row.size()) + " values for " +
                                     std::to_string(table.index_2_pf.size()) + " index_2 points");
        }
        for (double value : row) {
            check_finite(value, what + " value");
        }
    }
}

std::string template_name(const Table& table) {
    return "delay_template_" + std::to_string(table.index_1_ns.size()) + "x" +
           std::to_string(table.index_2_pf.size());
}

std::string count_list(std::size_t count) {
    std::string text;
    for (std::size_t i = 1; i <= count; ++i) {
        text += (i > 1 ? ", " : "") + std::to_string(i);
    }
    return text;
}

// ----------------------------------------------------------------------------
// Groups
// ----------------------------------------------------------------------------

struct Scales {
    double time = 1.0;  // ns per library time unit
    double load = 1.0;  // pF per library capacitance unit
};

LibertyGroup make_group(const std::string& type, const std::vector<std::string>& args) {
    LibertyGroup group;
    group.type = type;
    group.args = args;
    return group;
}

LibertyGroup table_group(const std::string& kind, const Table& table, const Scales& scales) {
    LibertyGroup group = make_group(kind, {template_name(table)});
    group.complex.push_back({"index_1", {number_list(table.index_1_ns, 1.0 / scales.time)}});
    group.complex.push_back({"index_2", {number_list(table.index_2_pf, 1.0 / scales.load)}});
    std::vector<std::string> rows;
    for (const auto& row : table.values_ns) {
        rows.push_back(number_list(row, 1.0 / scales.time));
    }
    group.complex.push_back({"values", rows});
    return group;
}

LibertyGroup delay_template(std::size_t rows, std::size_t columns, const std::string& name) {
    LibertyGroup group = make_group("lu_table_template", {name});
    group.complex.push_back({"index_1", {count_list(rows)}});
    group.complex.push_back({"index_2", {count_list(columns)}});
    group.simple.push_back({"variable_1", "input_net_transition"});
    group.simple.push_back({"variable_2", "total_output_net_capacitance"});
    return group;
}

LibertyGroup pg_pin(const std::string& name, const std::string& type, const std::string& bias) {
    LibertyGroup group = make_group("pg_pin", {name});
    group.simple.push_back({"pg_type", type});
    if (type == "primary_power" || type == "primary_ground") {
        group.simple.push_back({"related_bias_pin", bias});
    } else {
        group.simple.push_back({"physical_connection", "device_layer"});
    }
    group.simple.push_back({"voltage_name", name});
    return group;
}

void check_header(const LibraryHeader& header) {
    time_unit_in_ns(header.time_unit);
    capacitive_unit_in_pf(header.capacitive_load_unit);

    if (header.operating_conditions.name != header.default_operating_conditions) {
        throw std::runtime_error("operating_conditions '" + header.operating_conditions.name +
                                 "' differ from default_operating_conditions '" +
                                 header.default_operating_conditions + "'");
    }
    for (const std::string supply : {"VGND", "VNB", "VPB", "VPWR"}) {
        const bool mapped = std::any_of(header.voltage_map.begin(), header.voltage_map.end(),
                                        [&](const VoltageMapEntry& entry) { return entry.name == supply; });
        if (!mapped) {
            throw std::runtime_error("voltage_map has no entry for " + supply);
        }
    }

    const DriverWaveform& waveform = header.normalized_driver_waveform;
    if (waveform.template_name != header.driver_waveform_template.name) {
        throw std::runtime_error("normalized_driver_waveform does not use driver_waveform_template '" +
                                 header.driver_waveform_template.name + "'");
    }
    if (waveform.values.size() != waveform.index_1.size() || waveform.index_1.empty() ||
        waveform.index_2.empty()) {
        throw std::runtime_error("normalized_driver_waveform rows do not match index_1");
    }
    for (const auto& row : waveform.values) {
        if (row.size() != waveform.index_2.size()) {
            throw std::runtime_error("normalized_driver_waveform row length differs from index_2");
        }
    }
}

LibertyGroup header_group(const LibraryHeader& header, const std::string& library_name) {
    LibertyGroup library = make_group("library", {library_name});

    // The kit declares driver_model as a user attribute.
    if (header.driver_model) {
        library.complex.push_back({"define", {"driver_model", "library", "string"}});
    }
    library.complex.push_back(
        {"capacitive_load_unit", {number(header.capacitive_load_unit.value), header.capacitive_load_unit.unit}});
    for (const VoltageMapEntry& entry : header.voltage_map) {
        library.complex.push_back({"voltage_map", {entry.name, number(entry.voltage)}});
    }

    const std::vector<std::pair<std::string, std::string>> words = {
        {"delay_model", header.delay_model},
        {"time_unit", header.time_unit},
        {"voltage_unit", header.voltage_unit},
        {"current_unit", header.current_unit},
        {"pulling_resistance_unit", header.pulling_resistance_unit},
        {"leakage_power_unit", header.leakage_power_unit},
    };
    const std::vector<std::pair<std::string, double>> values = {
        {"input_threshold_pct_rise", header.input_threshold_pct_rise},
        {"input_threshold_pct_fall", header.input_threshold_pct_fall},
        {"output_threshold_pct_rise", header.output_threshold_pct_rise},
        {"output_threshold_pct_fall", header.output_threshold_pct_fall},
        {"slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise},
        {"slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall},
        {"slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise},
        {"slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall},
        {"slew_derate_from_library", header.slew_derate_from_library},
        {"nom_process", header.nom_process},
        {"nom_temperature", header.nom_temperature},
        {"nom_voltage", header.nom_voltage},
        {"default_max_transition", header.default_max_transition},
        {"default_input_pin_cap", header.default_input_pin_cap},
        {"default_output_pin_cap", header.default_output_pin_cap},
        {"default_inout_pin_cap", header.default_inout_pin_cap},
        {"default_fanout_load", header.default_fanout_load},
        {"default_cell_leakage_power", header.default_cell_leakage_power},
        {"default_leakage_power_density", header.default_leakage_power_density},
    };
    for (const auto& [name, value] : words) {
        check_text(value, name);
        library.simple.push_back({name, value});
    }
    for (const auto& [name, value] : values) {
        check_finite(value, name);
        library.simple.push_back({name, number(value)});
    }
    library.simple.push_back({"default_operating_conditions", header.default_operating_conditions});
    if (header.driver_model) {
        library.simple.push_back({"driver_model", *header.driver_model});
    }
    if (header.in_place_swap_mode) {
        library.simple.push_back({"in_place_swap_mode", *header.in_place_swap_mode});
    }

    // operating conditions
    const OperatingConditions& conditions = header.operating_conditions;
    LibertyGroup corner = make_group("operating_conditions", {conditions.name});
    corner.simple.push_back({"process", number(conditions.process)});
    corner.simple.push_back({"temperature", number(conditions.temperature)});
    corner.simple.push_back({"voltage", number(conditions.voltage)});
    corner.simple.push_back({"tree_type", conditions.tree_type});
    library.groups.push_back(corner);
    return library;
}

LibertyGroup waveform_template_group(const TableTemplate& shape) {
    LibertyGroup group = make_group("lu_table_template", {shape.name});
    group.complex.push_back({"index_1", {number_list(shape.index_1, 1.0)}});
    group.complex.push_back({"index_2", {number_list(shape.index_2, 1.0)}});
    group.simple.push_back({"variable_1", shape.variable_1});
    group.simple.push_back({"variable_2", shape.variable_2});
    return group;
}

LibertyGroup waveform_group(const DriverWaveform& waveform) {
    LibertyGroup group = make_group("normalized_driver_waveform", {waveform.template_name});
    group.complex.push_back({"index_1", {number_list(waveform.index_1, 1.0)}});
    group.complex.push_back({"index_2", {number_list(waveform.index_2, 1.0)}});
    std::vector<std::string> rows;
    for (const auto& row : waveform.values) {
        rows.push_back(number_list(row, 1.0));
    }
    group.complex.push_back({"values", rows});
    group.simple.push_back({"driver_waveform_name", waveform.driver_waveform_name});
    return group;
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

void check_capacitance(Capacitance value, const std::string& what) {
    check_finite(value.in_farads(), what);
    if (!(value.in_farads() > 0.0)) {
        throw std::runtime_error(what + " must be positive");
    }
}

LibertyGroup cell_group(const CellModel& cell, const Scales& scales) {
    const std::string where = "cell '" + cell.name + "'";
    check_text(cell.name, "cell name");
    check_finite(cell.area_um2, where + " area");
    if (!(cell.area_um2 > 0.0)) {
        throw std::runtime_error(where + " area must be positive");
    }
    if (cell.inputs.empty() || cell.outputs.empty()) {
        throw std::runtime_error(where + " needs at least one input and one output pin");
    }

    LibertyGroup group = make_group("cell", {cell.name});
    group.simple.push_back({"area", number(cell.area_um2)});
    group.groups.push_back(pg_pin("VGND", "primary_ground", "VNB"));
    group.groups.push_back(pg_pin("VNB", "pwell", ""));
    group.groups.push_back(pg_pin("VPB", "nwell", ""));
    group.groups.push_back(pg_pin("VPWR", "primary_power", "VPB"));

    std::set<std::string> pin_names;
    const auto add_name = [&](const std::string& name, const std::string& what) {
        check_text(name, what);
        if (!pin_names.insert(name).second) {
            throw std::runtime_error(where + " has pin '" + name + "' more than once");
        }
    };

    // input pins
    for (const InputPin& input : cell.inputs) {
        add_name(input.name, where + " input pin name");
        const std::string pin_where = where + " pin '" + input.name + "'";
        check_capacitance(input.rise, pin_where + " rise capacitance");
        check_capacitance(input.fall, pin_where + " fall capacitance");
        const double rise = input.rise.in_picofarads() / scales.load;
        const double fall = input.fall.in_picofarads() / scales.load;

        LibertyGroup pin = make_group("pin", {input.name});
        pin.simple.push_back({"direction", "input"});
        pin.simple.push_back({"capacitance", number(0.5 * (rise + fall))});
        pin.simple.push_back({"rise_capacitance", number(rise)});
        pin.simple.push_back({"fall_capacitance", number(fall)});
        pin.simple.push_back({"related_ground_pin", "VGND"});
        pin.simple.push_back({"related_power_pin", "VPWR"});
        group.groups.push_back(pin);
    }
    const std::set<std::string> input_names = pin_names;

    // output pins
    for (const OutputPin& output : cell.outputs) {
        add_name(output.name, where + " output pin name");
        const std::string pin_where = where + " pin '" + output.name + "'";
        check_text(output.function, pin_where + " function");
        if (output.arcs.empty()) {
            throw std::runtime_error(pin_where + " has no timing arc");
        }

        LibertyGroup pin = make_group("pin", {output.name});
        pin.simple.push_back({"direction", "output"});
        pin.simple.push_back({"function", output.function});
        pin.simple.push_back({"related_ground_pin", "VGND"});
        pin.simple.push_back({"related_power_pin", "VPWR"});

        std::set<std::string> related;
        for (const TimingArc& arc : output.arcs) {
            const std::string arc_where = pin_where + " arc from '" + arc.related_pin + "'";
            if (input_names.count(arc.related_pin) == 0) {
                throw std::runtime_error(arc_where + ": related pin is not an input of the cell");
            }
            if (!related.insert(arc.related_pin).second) {
                throw std::runtime_error(arc_where + " appears more than once");
            }
            if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate" &&
                arc.timing_sense != "non_unate") {
                throw std::runtime_error(arc_where + ": unknown timing_sense '" + arc.timing_sense + "'");
            }

            LibertyGroup timing = make_group("timing", {});
            timing.simple.push_back({"related_pin", arc.related_pin});
            timing.simple.push_back({"timing_sense", arc.timing_sense});
            timing.simple.push_back({"timing_type", "combinational"});
            const std::vector<std::pair<std::string, const Table*>> tables = {
                {"cell_rise", &arc.cell_rise},
                {"rise_transition", &arc.rise_transition},
                {"cell_fall", &arc.cell_fall},
                {"fall_transition", &arc.fall_transition},
            };
            for (const auto& [kind, table] : tables) {
                check_table(*table, arc_where + " " + kind);
                timing.groups.push_back(table_group(kind, *table, scales));
            }
            pin.groups.push_back(timing);
        }
        group.groups.push_back(pin);
    }
    return group;
}

}  // namespace

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

std::string format_liberty_comments(const std::vector<std::string>& comments) {
    if (comments.empty()) {
        return "";
    }
    std::string text = "/*\n";
    for (const std::string& line : comments) {
        if (line.find("*/") != std::string::npos || line.find('\n') != std::string::npos) {
            throw std::runtime_error("comment line cannot hold '*/' or a line break: " + line);
        }
        text += line.empty() ? " *\n" : " * " + line + "\n";
    }
    return text + " */\n";
}

std::string write_library(const LibraryHeader& header, const LibraryInfo& info, const std::vector<CellModel>& cells) {
    check_text(info.library_name, "library name");
    check_header(header);
    if (cells.empty()) {
        throw std::runtime_error("library '" + info.library_name + "' has no cells");
    }

    Scales scales;
    scales.time = time_unit_in_ns(header.time_unit);
    scales.load = capacitive_unit_in_pf(header.capacitive_load_unit);

    LibertyGroup library = header_group(header, info.library_name);

    // cells first, so every table size is known
    std::vector<LibertyGroup> cell_groups;
    std::set<std::string> cell_names;
    for (const CellModel& cell : cells) {
        if (!cell_names.insert(cell.name).second) {
            throw std::runtime_error("cell '" + cell.name + "' appears more than once");
        }
        cell_groups.push_back(cell_group(cell, scales));
    }

    // one template per table size
    std::vector<std::string> template_names;
    for (const CellModel& cell : cells) {
        for (const OutputPin& output : cell.outputs) {
            for (const TimingArc& arc : output.arcs) {
                for (const Table* table :
                     {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition}) {
                    const std::string name = template_name(*table);
                    if (std::find(template_names.begin(), template_names.end(), name) != template_names.end()) {
                        continue;
                    }
                    if (name == header.driver_waveform_template.name) {
                        throw std::runtime_error("template name '" + name + "' is taken by the driver waveform");
                    }
                    template_names.push_back(name);
                    library.groups.push_back(
                        delay_template(table->index_1_ns.size(), table->index_2_pf.size(), name));
                }
            }
        }
    }

    // driver waveform
    library.groups.push_back(waveform_template_group(header.driver_waveform_template));
    library.groups.push_back(waveform_group(header.normalized_driver_waveform));

    for (LibertyGroup& cell : cell_groups) {
        library.groups.push_back(std::move(cell));
    }
    return format_liberty_comments(info.comments) + format_liberty(library);
}

}  // namespace approxeffort
