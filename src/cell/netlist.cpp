// ============================================================================
// netlist.cpp : transistor subcircuit read from the kit SPICE
// ============================================================================
#include "common/text.hpp"
#include "cell/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace approxeffort {

namespace {

struct LogicalLine {
    int number = 0;  // first physical line
    std::string text;
};

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

// Folds '+' continuations into the line above. Comments and blank lines are
// dropped, so a continuation after a comment still joins the statement.
std::vector<LogicalLine> logical_lines(std::istream& in)
{
    std::vector<LogicalLine> lines;
    std::string raw;
    int number = 0;
    bool open = false;
    while (std::getline(in, raw)) {
        ++number;
        const std::string text = trim(raw);
        if (text.empty() || text[0] == '*')
            continue;
        if (text[0] == '+' && open) {
            lines.back().text += " " + text.substr(1);
            continue;
        }
        lines.push_back({number, text});
        open = true;
    }
    return lines;
}

std::string where(const std::string& source, const LogicalLine& line)
{
    return source + ":" + std::to_string(line.number) + ": '" + line.text + "'";
}

// SPICE number with an optional scale suffix; anything else after it is refused
bool spice_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    errno = 0;
    char* end = nullptr;
    const double mantissa = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || errno == ERANGE)
        return false;

    const std::string suffix = lower_case(std::string(end));
    static const std::vector<std::pair<std::string, double>> scales = {
        {"", 1.0},   {"t", 1e12}, {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},
        {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15}};
    for (const auto& [name, scale] : scales) {
        if (suffix == name) {
            value = mantissa * scale;
            return std::isfinite(value);
        }
    }
    return false;
}

Device parse_device(const LogicalLine& line, const std::string& source)
{
    const auto words = split(line.text);
    if (std::toupper(static_cast<unsigned char>(words[0][0])) != 'X')
        throw std::runtime_error(where(source, line) + ": only X fet instances are read inside a cell");
    if (words.size() < 8)
        throw std::runtime_error(where(source, line) +
                                 ": a fet needs name, drain, gate, source, bulk, model, w= and l=");

    Device device;
    device.name   = words[0];
    device.drain  = words[1];
    device.gate   = words[2];
    device.source = words[3];
    device.bulk   = words[4];
    device.model  = words[5];

    static const std::regex fet_model("sky130_fd_pr__(special_)?([np])fet_\\w+", std::regex::icase);
    std::smatch match;
    if (!std::regex_match(device.model, match, fet_model))
        throw std::runtime_error(where(source, line) + ": model '" + device.model + "' is not a kit nfet or pfet");
    device.polarity = lower_case(match[2].str()) == "n" ? Polarity::n : Polarity::p;

    bool have_width = false;
    bool have_length = false;
    for (std::size_t index = 6; index < words.size(); ++index) {
        const auto equals = words[index].find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where(source, line) + ": expected name=value, got '" + words[index] + "'");
        const std::string key = lower_case(words[index].substr(0, equals));
        const std::string text = words[index].substr(equals + 1);
        double value = 0.0;
        if (!spice_number(text, value))
            throw std::runtime_error(where(source, line) + ": value of " + key + " does not parse: '" + text + "'");
        if (key == "w" || key == "l") {
            if (!(value > 0.0))
                throw std::runtime_error(where(source, line) + ": " + key + " must be positive");
            bool& seen = key == "w" ? have_width : have_length;
            if (seen)
                throw std::runtime_error(where(source, line) + ": " + key + " given twice");
            seen = true;
            (key == "w" ? device.width_um : device.length_um) = value;
        } else {
            throw std::runtime_error(where(source, line) + ": unsupported fet parameter '" + key + "'");
        }
    }
    if (!have_width || !have_length)
        throw std::runtime_error(where(source, line) + ": fet lacks " + (have_width ? "l=" : "w="));
    return device;
}

}  // namespace

Subcircuit parse_subcircuit(std::istream& in, const std::string& cell, const std::string& source_name)
{
    const auto lines = logical_lines(in);

    // find the header
    std::size_t index = 0;
    for (; index < lines.size(); ++index) {
        const auto words = split(lines[index].text);
        if (words.size() >= 2 && lower_case(words[0]) == ".subckt" && words[1] == cell)
            break;
    }
    if (index == lines.size())
        throw std::runtime_error(source_name + ": no subcircuit named '" + cell + "'");

    const LogicalLine& header = lines[index];
    const auto header_words = split(header.text);
    Subcircuit subcircuit;
    subcircuit.name = cell;
    std::set<std::string> seen_ports;
    for (std::size_t word = 2; word < header_words.size(); ++word) {
        if (header_words[word].find('=') != std::string::npos)
            throw std::runtime_error(where(source_name, header) + ": subcircuit parameters are not supported");
        if (!seen_ports.insert(header_words[word]).second)
            throw std::runtime_error(where(source_name, header) + ": port '" + header_words[word] + "' listed twice");
        subcircuit.ports.push_back(header_words[word]);
    }
    if (subcircuit.ports.empty())
        throw std::runtime_error(where(source_name, header) + ": subcircuit has no ports");

    // body up to .ends
    bool ended = false;
    std::set<std::string> seen_devices;
    for (++index; index < lines.size(); ++index) {
        const LogicalLine& line = lines[index];
        const std::string keyword = lower_case(split(line.text)[0]);
        if (keyword == ".ends") {
            ended = true;
            break;
        }
        if (keyword == ".subckt")
            throw std::runtime_error(source_name + ": subcircuit '" + cell + "' has no .ends before the next .subckt at line " +
                                     std::to_string(line.number));
        if (keyword[0] == '.')
            throw std::runtime_error(where(source_name, line) + ": unsupported statement inside a cell");
        Device device = parse_device(line, source_name);
        if (!seen_devices.insert(lower_case(device.name)).second)
            throw std::runtime_error(where(source_name, line) + ": device name used twice");
        subcircuit.devices.push_back(device);
    }
    if (!ended)
        throw std::runtime_error(source_name + ": subcircuit '" + cell + "' has no .ends");
    if (subcircuit.devices.empty())
        throw std::runtime_error(source_name + ": subcircuit '" + cell + "' holds no devices");
    return subcircuit;
}

Subcircuit read_subcircuit(const std::string& spice_path, const std::string& cell)
{
    std::ifstream in(spice_path);
    if (!in)
        throw std::runtime_error("cannot open SPICE netlist '" + spice_path + "'");
    return parse_subcircuit(in, cell, spice_path);
}

}  // namespace approxeffort
