// ============================================================================
// cache.hpp : deck hashing and kit provenance
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace approxeffort {

std::string sha256_hex(const std::string& text);
std::string sha256_file(const std::string& path);

// Files that the tt section of the combined model library pulls in, in order.
std::vector<std::string> model_files(const std::string& combined_lib, const std::string& section);

// One digest over the model files and the cell netlist.
std::string kit_digest(const std::string& combined_lib, const std::string& section,
                       const std::string& netlist);

// First line of `ngspice --version` that names the release, such as "ngspice-45".
std::string ngspice_version();

std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

}  // namespace approxeffort
