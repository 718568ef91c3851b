// ============================================================================
// recognise.cpp : port classes, arcs, side states and their JSON
// ============================================================================
#include "cell/recognise.hpp"

#include <set>
#include <stdexcept>

namespace approxeffort {

namespace {

const std::vector<std::string> supply_names = {"VPWR", "VGND", "VPB", "VNB"};

bool input_bit(std::size_t row, std::size_t input, std::size_t input_count)
{
    return (row >> (input_count - 1 - input)) & 1u;
}

}  // namespace

// ============================================================================
// ports
// ============================================================================

PortClasses classify_ports(const Subcircuit& subcircuit)
{
    const std::set<std::string> supplies(supply_names.begin(), supply_names.end());
    for (const auto& name : supply_names) {
        bool found = false;
        for (const auto& port : subcircuit.ports)
            found = found || port == name;
        if (!found)
            throw std::runtime_error("cell '" + subcircuit.name + "' has no supply port " + name);
    }

    PortClasses classes;
    for (const auto& port : subcircuit.ports) {
        if (supplies.count(port)) {
            classes.supplies.push_back(port);
            continue;
        }

        int gates = 0, channels = 0, bulks = 0;
        for (const auto& device : subcircuit.devices) {
            gates += device.gate == port;
            channels += (device.drain == port) + (device.source == port);
            bulks += device.bulk == port;
        }
        if (channels > 0)
            classes.outputs.push_back(port);
        else if (bulks > 0)
            throw std::runtime_error("cell '" + subcircuit.name + "' port " + port +
                                     " reaches a fet bulk but no channel, so it is neither input nor output");
        else if (gates > 0)
            classes.inputs.push_back(port);
        else
            throw std::runtime_error("cell '" + subcircuit.name + "' port " + port + " reaches no device");
    }
    return classes;
}

// ============================================================================
// arcs
// ============================================================================

void check_truth_table(const TruthTable& table)
{
    const std::size_t inputs = table.inputs.size();
    if (inputs == 0)
        throw std::runtime_error("truth table has no inputs");
    if (inputs > static_cast<std::size_t>(max_truth_inputs))
        throw std::runtime_error("truth table has " + std::to_string(inputs) + " inputs, more than the " +
                                 std::to_string(max_truth_inputs) + " supported");
    if (table.outputs.empty())
        throw std::runtime_error("truth table has no outputs");

    const std::size_t vectors = std::size_t{1} << inputs;
    if (table.rows.size() != vectors)
        throw std::runtime_error("truth table has " + std::to_string(table.rows.size()) + " rows for " +
                                 std::to_string(inputs) + " inputs, expected " + std::to_string(vectors));
    for (std::size_t row = 0; row < vectors; ++row) {
        if (table.rows[row].size() != table.outputs.size())
            throw std::runtime_error("truth table row " + std::to_string(row) + " has " +
                                     std::to_string(table.rows[row].size()) + " values for " +
                                     std::to_string(table.outputs.size()) + " outputs");
    }
}

Recognition recognise(const std::string& cell, const PortClasses& ports, const TruthTable& table)
{
    check_truth_table(table);
    if (table.inputs != ports.inputs || table.outputs != ports.outputs)
        throw std::runtime_error("truth table pins of cell '" + cell + "' differ from its port classes");

    Recognition recognition;
    recognition.cell = cell;
    recognition.ports = ports;

    const std::size_t input_count = table.inputs.size();
    const std::size_t vectors = table.rows.size();

    for (std::size_t output = 0; output < table.outputs.size(); ++output) {
        recognition.functions[table.outputs[output]] = function_string(table, static_cast<int>(output));

        for (std::size_t input = 0; input < input_count; ++input) {
            const std::size_t mask = std::size_t{1} << (input_count - 1 - input);
            TimingGroup positive{table.inputs[input], table.outputs[output], Sense::positive_unate, {}};
            TimingGroup negative{table.inputs[input], table.outputs[output], Sense::negative_unate, {}};

            // Boolean difference over the other inputs
            for (std::size_t row = 0; row < vectors; ++row) {
                if (row & mask)
                    continue;
                const bool low = table.rows[row][output];
                const bool high = table.rows[row | mask][output];
                if (low == high)
                    continue;

                SideState state;
                for (std::size_t other = 0; other < input_count; ++other) {
                    if (other != input)
                        state.inputs[table.inputs[other]] = input_bit(row, other, input_count);
                }
                state.sense = high ? Sense::positive_unate : Sense::negative_unate;
                (high ? positive : negative).states.push_back(state);
            }

            if (positive.states.empty() && negative.states.empty())
                continue;
            ++recognition.arcs;
            if (!positive.states.empty())
                recognition.groups.push_back(positive);
            if (!negative.states.empty())
                recognition.groups.push_back(negative);
        }
    }
    return recognition;
}

// ============================================================================
// JSON
// ============================================================================

std::string sense_name(Sense sense)
{
    return sense == Sense::positive_unate ? "positive_unate" : "negative_unate";
}

Sense sense_from_name(const std::string& name)
{
    if (name == "positive_unate")
        return Sense::positive_unate;
    if (name == "negative_unate")
        return Sense::negative_unate;
    throw std::runtime_error("timing sense '" + name + "' is neither positive_unate nor negative_unate");
}

nlohmann::json to_json(const Recognition& recognition)
{
    nlohmann::json groups = nlohmann::json::array();
    for (const auto& group : recognition.groups) {
        nlohmann::json states = nlohmann::json::array();
        for (const auto& state : group.states)
            states.push_back({{"inputs", state.inputs}, {"sense", sense_name(state.sense)}});
        groups.push_back({{"related_pin", group.related_pin},
                          {"output", group.output},
                          {"sense", sense_name(group.sense)},
                          {"states", states}});
    }

    return {{"cell", recognition.cell},
            {"ports",
             {{"inputs", recognition.ports.inputs},
              {"outputs", recognition.ports.outputs},
              {"supplies", recognition.ports.supplies}}},
            {"functions", recognition.functions},
            {"arcs", recognition.arcs},
            {"groups", groups}};
}

namespace {

// Reads one key with its own message, so a missing or mistyped field names
// itself instead of surfacing as a bare library exception.
template <typename Value>
Value field(const nlohmann::json& json, const std::string& key, const std::string& context)
{
    if (!json.is_object())
        throw std::runtime_error("recognition JSON: " + context + " is not an object");
    const auto found = json.find(key);
    if (found == json.end())
        throw std::runtime_error("recognition JSON: " + context + " lacks key '" + key + "'");
    try {
        return found->template get<Value>();
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error("recognition JSON: " + context + " key '" + key + "' has the wrong type (" +
                                 error.what() + ")");
    }
}

}  // namespace

Recognition recognition_from_json(const nlohmann::json& json)
{
    Recognition recognition;
    recognition.cell = field<std::string>(json, "cell", "top level");

    const auto ports = field<nlohmann::json>(json, "ports", "top level");
    recognition.ports.inputs = field<std::vector<std::string>>(ports, "inputs", "ports");
    recognition.ports.outputs = field<std::vector<std::string>>(ports, "outputs", "ports");
    recognition.ports.supplies = field<std::vector<std::string>>(ports, "supplies", "ports");

    recognition.functions = field<std::map<std::string, std::string>>(json, "functions", "top level");
    recognition.arcs = field<int>(json, "arcs", "top level");

    const auto groups = field<nlohmann::json>(json, "groups", "top level");
    if (!groups.is_array())
        throw std::runtime_error("recognition JSON: groups is not an array");

    std::set<std::pair<std::string, std::string>> pairs;
    for (std::size_t index = 0; index < groups.size(); ++index) {
        const std::string context = "group " + std::to_string(index);
        const auto& entry = groups[index];
        TimingGroup group;
        group.related_pin = field<std::string>(entry, "related_pin", context);
        group.output = field<std::string>(entry, "output", context);
        group.sense = sense_from_name(field<std::string>(entry, "sense", context));

        const auto states = field<nlohmann::json>(entry, "states", context);
        if (!states.is_array() || states.empty())
            throw std::runtime_error("recognition JSON: " + context + " needs a non-empty states array");
        for (std::size_t number = 0; number < states.size(); ++number) {
            const std::string state_context = context + " state " + std::to_string(number);
            SideState state;
            state.inputs = field<std::map<std::string, bool>>(states[number], "inputs", state_context);
            state.sense = sense_from_name(field<std::string>(states[number], "sense", state_context));
            if (state.sense != group.sense)
                throw std::runtime_error("recognition JSON: " + state_context + " sense differs from its group");
            group.states.push_back(state);
        }
        pairs.insert({group.related_pin, group.output});
        recognition.groups.push_back(group);
    }

    if (static_cast<std::size_t>(recognition.arcs) != pairs.size())
        throw std::runtime_error("recognition JSON: arcs is " + std::to_string(recognition.arcs) + " but the groups hold " +
                                 std::to_string(pairs.size()) + " input-output pairs");
    return recognition;
}

}  // namespace approxeffort
