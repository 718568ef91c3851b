// ============================================================================
// netlist.hpp : transistor subcircuit read from the kit SPICE
// ============================================================================
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace approxeffort {

enum class Polarity { n, p };

// Sizes are in um. The kit writes w=650000u, which the model files scale by
// 1e-6 (.option scale=1.0u), so that line gives width_um = 0.65.
struct Device {
    std::string name, drain, gate, source, bulk, model;
    double width_um  = 0.0;
    double length_um = 0.0;
    Polarity polarity = Polarity::n;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
};

// Throws on a missing file, a missing subcircuit or .ends, an empty
// subcircuit, and any line inside it that is not a kit fet.
Subcircuit read_subcircuit(const std::string& spice_path, const std::string& cell);

// source_name labels the messages (file name or a test tag)
Subcircuit parse_subcircuit(std::istream& in, const std::string& cell, const std::string& source_name);

}  // namespace approxeffort
