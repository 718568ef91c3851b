// ============================================================================
// truth.cpp : DC truth deck and the reading of its results
// ============================================================================
#include "cell/recognise.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>
#include <stdexcept>

namespace approxeffort {

namespace {

const std::string truth_tag = "TRUTH";
const std::string complete_tag = "approxeffort-complete";

std::string bits(std::size_t row, std::size_t width)
{
    std::string text(width, '0');
    for (std::size_t index = 0; index < width; ++index)
        text[index] = ((row >> (width - 1 - index)) & 1u) ? '1' : '0';
    return text;
}

std::string volts(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

void replace_once(std::string& text, const std::string& key, const std::string& value)
{
    const std::string marker = "{{" + key + "}}";
    const auto first = text.find(marker);
    if (first == std::string::npos)
        throw std::runtime_error("truth deck template lacks placeholder " + marker);
    if (text.find(marker, first + marker.size()) != std::string::npos)
        throw std::runtime_error("truth deck template holds placeholder " + marker + " more than once");
    text.replace(first, marker.size(), value);
}

void check_ports(const Subcircuit& subcircuit, const PortClasses& ports)
{
    std::multiset<std::string> classified;
    for (const auto* list : {&ports.inputs, &ports.outputs, &ports.supplies})
        classified.insert(list->begin(), list->end());
    const std::multiset<std::string> declared(subcircuit.ports.begin(), subcircuit.ports.end());
    if (classified != declared)
        throw std::runtime_error("port classes of cell '" + subcircuit.name + "' do not match its subcircuit ports");

    if (ports.inputs.empty())
        throw std::runtime_error("cell '" + subcircuit.name + "' has no inputs, so it has no truth table");
    if (ports.inputs.size() > static_cast<std::size_t>(max_truth_inputs))
        throw std::runtime_error("cell '" + subcircuit.name + "' has " + std::to_string(ports.inputs.size()) +
                                 " inputs, more than the " + std::to_string(max_truth_inputs) + " supported");
    if (ports.outputs.empty())
        throw std::runtime_error("cell '" + subcircuit.name + "' has no outputs");
}

std::string source_name(const std::string& port)
{
    return "Vport_" + port;
}

}  // namespace

// ============================================================================
// deck
// ============================================================================

std::string write_truth_deck(const std::string& template_text, const Subcircuit& subcircuit,
                             const PortClasses& ports, const KitPaths& kit)
{
    check_ports(subcircuit, ports);

    std::string instance = "Xcell";
    for (const auto& port : subcircuit.ports)
        instance += " " + port;
    instance += " " + subcircuit.name;

    // supplies, then inputs starting low
    std::string sources;
    for (const auto& supply : ports.supplies) {
        const bool high = supply == "VPWR" || supply == "VPB";
        sources += source_name(supply) + " " + supply + " 0 dc " + (high ? volts(truth_supply_volts) : "0") + "\n";
    }
    for (const auto& input : ports.inputs)
        sources += source_name(input) + " " + input + " 0 dc 0\n";

    // One op per vector. The plots are destroyed first so that an op that
    // fails leaves empty values, which the reader refuses, instead of the
    // previous vector's voltages.
    std::string vectors;
    const std::size_t count = std::size_t{1} << ports.inputs.size();
    for (std::size_t row = 0; row < count; ++row) {
        const std::string vector = bits(row, ports.inputs.size());
        for (std::size_t input = 0; input < ports.inputs.size(); ++input)
            vectors += "alter " + source_name(ports.inputs[input]) + " dc = " +
                       (vector[input] == '1' ? volts(truth_supply_volts) : "0") + "\n";
        vectors += "destroy all\nop\n";

        std::string echo = "echo \"" + truth_tag + " vector=" + vector;
        for (std::size_t output = 0; output < ports.outputs.size(); ++output) {
            const std::string name = "truth_" + std::to_string(output);
            vectors += "let " + name + " = v(" + ports.outputs[output] + ")\n";
            echo += " " + ports.outputs[output] + "=$&" + name;
        }
        vectors += echo + "\"\n";
    }
    vectors += "echo " + complete_tag;

    std::string deck = template_text;
    replace_once(deck, "TITLE", subcircuit.name);
    replace_once(deck, "MODELS", ".lib \"" + kit.models + "\" tt");
    replace_once(deck, "NETLIST", ".include \"" + kit.netlist + "\"");
    replace_once(deck, "INSTANCE", instance);
    if (!sources.empty() && sources.back() == '\n')
        sources.pop_back();
    replace_once(deck, "SOURCES", sources);
    replace_once(deck, "VECTORS", vectors);

    const auto left = deck.find("{{");
    if (left != std::string::npos)
        throw std::runtime_error("truth deck template holds an unknown placeholder near '" + deck.substr(left, 24) + "'");
    return deck;
}

// ============================================================================
// results
// ============================================================================

TruthTable read_truth_results(std::istream& in, const PortClasses& ports)
{
    TruthTable table;
    table.inputs = ports.inputs;
    table.outputs = ports.outputs;
    if (ports.inputs.empty() || ports.inputs.size() > static_cast<std::size_t>(max_truth_inputs))
        throw std::runtime_error("truth results need 1 to " + std::to_string(max_truth_inputs) + " inputs, got " +
                                 std::to_string(ports.inputs.size()));
    if (ports.outputs.empty())
        throw std::runtime_error("truth results need at least one output");

    const std::size_t width = ports.inputs.size();
    const std::size_t count = std::size_t{1} << width;
    std::vector<bool> seen(count, false);
    table.rows.assign(count, std::vector<bool>(ports.outputs.size(), false));
    bool complete = false;

    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::istringstream words(line);
        std::string tag;
        if (!(words >> tag))
            continue;
        if (tag == complete_tag) {
            complete = true;
            continue;
        }
        if (tag != truth_tag)
            continue;

        const std::string where = "truth results line " + std::to_string(number) + " '" + line + "'";

        // vector
        std::string word;
        if (!(words >> word) || word.compare(0, 7, "vector=") != 0)
            throw std::runtime_error(where + ": expected vector=<bits>");
        const std::string vector = word.substr(7);
        if (vector.size() != width || vector.find_first_not_of("01") != std::string::npos)
            throw std::runtime_error(where + ": vector must be " + std::to_string(width) + " bits of 0 and 1");
        const std::size_t row = std::stoul(vector, nullptr, 2);
        if (seen[row])
            throw std::runtime_error(where + ": vector " + vector + " appears twice");
        seen[row] = true;

        // outputs
        std::vector<bool> found(ports.outputs.size(), false);
        while (words >> word) {
            const auto equals = word.find('=');
            const std::string name = word.substr(0, equals);
            std::size_t output = 0;
            while (output < ports.outputs.size() && ports.outputs[output] != name)
                ++output;
            if (equals == std::string::npos || output == ports.outputs.size())
                throw std::runtime_error(where + ": '" + word + "' is not <output>=<volts> for a known output");
            if (found[output])
                throw std::runtime_error(where + ": output " + name + " given twice");
            found[output] = true;

            const std::string text = word.substr(equals + 1);
            errno = 0;
            char* end = nullptr;
            const double value = std::strtod(text.c_str(), &end);
            if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
                throw std::runtime_error(where + ": voltage of " + name + " does not parse: '" + text + "'");
            if (value < -truth_rail_margin_volts || value > truth_supply_volts + truth_rail_margin_volts)
                throw std::runtime_error(where + ": " + name + " = " + text + " V lies outside the supply rails");
            if (std::fabs(value - truth_threshold_volts) <= truth_undecided_volts)
                throw std::runtime_error(where + ": " + name + " = " + text + " V is undecided, too near " +
                                         volts(truth_threshold_volts) + " V");
            table.rows[row][output] = value > truth_threshold_volts;
        }
        for (std::size_t output = 0; output < ports.outputs.size(); ++output) {
            if (!found[output])
                throw std::runtime_error(where + ": output " + ports.outputs[output] + " is missing");
        }
    }

    if (!complete)
        throw std::runtime_error("truth results lack the line " + complete_tag + ", so the run did not finish");
    for (std::size_t row = 0; row < count; ++row) {
        if (!seen[row])
            throw std::runtime_error("truth results lack vector " + bits(row, width));
    }
    return table;
}

}  // namespace approxeffort
