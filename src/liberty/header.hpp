// ============================================================================
// header.hpp : library header and table indexes from the kit
// ============================================================================
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace approxeffort {

struct CapacitiveLoadUnit {
    double value = 0.0;
    std::string unit;  // ff or pf
};

struct OperatingConditions {
    std::string name;
    double process = 0.0;
    double temperature = 0.0;
    double voltage = 0.0;
    std::string tree_type;
};

struct VoltageMapEntry {
    std::string name;
    double voltage = 0.0;
};

struct TableTemplate {
    std::string name;
    std::string variable_1;
    std::string variable_2;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

struct DriverWaveform {
    std::string template_name;
    std::string driver_waveform_name;
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;  // values[index_1][index_2]
};

struct LibraryHeader {
    // units
    std::string delay_model;
    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string pulling_resistance_unit;
    std::string leakage_power_unit;
    CapacitiveLoadUnit capacitive_load_unit;

    // thresholds in percent
    double input_threshold_pct_rise = 0.0;
    double input_threshold_pct_fall = 0.0;
    double output_threshold_pct_rise = 0.0;
    double output_threshold_pct_fall = 0.0;
    double slew_lower_threshold_pct_rise = 0.0;
    double slew_lower_threshold_pct_fall = 0.0;
    double slew_upper_threshold_pct_rise = 0.0;
    double slew_upper_threshold_pct_fall = 0.0;
    double slew_derate_from_library = 0.0;

    // nominal corner
    double nom_process = 0.0;
    double nom_temperature = 0.0;
    double nom_voltage = 0.0;

    // defaults
    double default_max_transition = 0.0;
    double default_input_pin_cap = 0.0;
    double default_output_pin_cap = 0.0;
    double default_inout_pin_cap = 0.0;
    double default_fanout_load = 0.0;
    double default_cell_leakage_power = 0.0;
    double default_leakage_power_density = 0.0;

    // operating point and supplies
    std::string default_operating_conditions;
    OperatingConditions operating_conditions;
    std::vector<VoltageMapEntry> voltage_map;
    std::optional<std::string> driver_model;
    std::optional<std::string> in_place_swap_mode;

    // input driver shape
    TableTemplate driver_waveform_template;
    DriverWaveform normalized_driver_waveform;
};

struct CellIndex {
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
};

// Header attributes are taken from the part of the library before its first
// cell, which is where the kit places them.
LibraryHeader read_header(const std::string& kit_liberty_path);

// Index of the first cell_rise table of the pin, or of its first cell_fall
// table when it has no cell_rise. Table values are not read.
CellIndex read_cell_index(const std::string& kit_liberty_path, const std::string& cell,
                          const std::string& output_pin);

// Scale from the library time unit to ns, for example 1ps gives 0.001.
double time_unit_in_ns(const std::string& time_unit);

// Scale from the library capacitance unit to pF.
double capacitive_unit_in_pf(const CapacitiveLoadUnit& unit);

}  // namespace approxeffort
