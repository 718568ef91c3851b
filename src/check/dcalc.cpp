// ============================================================================
// dcalc.cpp : table lookups through OpenSTA's report_dcalc
// ============================================================================
#include "check/dcalc.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "check/tool_read.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"

namespace approxeffort {

namespace fs = std::filesystem;

namespace {

const std::string marker = "approxeffort";
constexpr int report_digits = 8;

std::string describe(const DcalcQuery& query) {
    return query.cell + " " + query.related_pin + " -> " + query.output + " " + query.timing_sense;
}

std::string where_of(const DcalcQuery& query, std::size_t index) {
    return "dcalc query " + std::to_string(index) + " (" + describe(query) + ")";
}

void check_query(const DcalcQuery& query, std::size_t index) {
    const std::string where = where_of(query, index);
    if (query.timing_sense != "positive_unate" && query.timing_sense != "negative_unate")
        throw std::runtime_error(where + ": the sense must be positive_unate or negative_unate");
    if (!std::isfinite(query.slew_ns) || !(query.slew_ns > 0))
        throw std::runtime_error(where + ": input transition " + exact_number(query.slew_ns) + " ns is not positive");
    if (!std::isfinite(query.load_pf) || query.load_pf < 0)
        throw std::runtime_error(where + ": load " + exact_number(query.load_pf) + " pF is not a load");
}

bool is_identifier(const std::string& name) {
    static const std::regex identifier("[A-Za-z_][A-Za-z0-9_]*");
    return std::regex_match(name, identifier);
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
    for (const auto& each : names)
        if (each == name) return true;
    return false;
}

// A Tcl word in braces keeps a path as it is.
std::string tcl_word(const std::string& text) {
    if (text.find_first_of("{}\\\n") != std::string::npos)
        throw std::runtime_error("path '" + text + "' cannot be written as a Tcl word");
    return "{" + text + "}";
}

}  // namespace

// ============================================================================
// cell pins
// ============================================================================

std::map<std::string, CellPins> liberty_cell_pins(const std::string& liberty_path) {
    const LibertyGroup library = parse_liberty_file(liberty_path);
    std::map<std::string, CellPins> cells;
    for (const LibertyGroup* cell : find_groups(library, "cell")) {
        if (cell->args.size() != 1) throw std::runtime_error(liberty_path + ": a cell group without one name");
        CellPins& pins = cells[cell->args[0]];
        for (const LibertyGroup* pin : find_groups(*cell, "pin")) {
            const std::string& direction = simple_value(*pin, "direction");
            for (const std::string& name : pin->args) {
                if (direction == "input")
                    pins.inputs.push_back(name);
                else if (direction == "output")
                    pins.outputs.push_back(name);
                else
                    throw std::runtime_error(liberty_path + ": " + cell->args[0] + " pin " + name + " has direction '" +
                                             direction + "'");
            }
        }
    }
    return cells;
}

// ============================================================================
// netlist and script
// ============================================================================

std::string dcalc_netlist(const std::vector<DcalcQuery>& queries, const std::map<std::string, CellPins>& pins) {
    if (queries.empty()) throw std::runtime_error("dcalc netlist: no queries");
    std::vector<std::string> ports, declarations, instances;
    for (std::size_t index = 0; index < queries.size(); ++index) {
        const DcalcQuery& query = queries[index];
        check_query(query, index);
        const std::string where = where_of(query, index);
        const auto found = pins.find(query.cell);
        if (found == pins.end()) throw std::runtime_error(where + ": the library has no such cell");
        if (!contains(found->second.inputs, query.related_pin))
            throw std::runtime_error(where + ": " + query.related_pin + " is not an input of the cell");
        if (!contains(found->second.outputs, query.output))
            throw std::runtime_error(where + ": " + query.output + " is not an output of the cell");
        if (!is_identifier(query.cell)) throw std::runtime_error(where + ": the cell name is not a Verilog name");

        const std::string instance = "q" + std::to_string(index);
        std::string connections;
        auto connect = [&](const std::string& pin, const char* direction) {
            if (!is_identifier(pin)) throw std::runtime_error(where + ": pin " + pin + " is not a Verilog name");
            const std::string port = instance + "_" + pin;
            ports.push_back(port);
            declarations.push_back(std::string("  ") + direction + " " + port + ";");
            connections += (connections.empty() ? "." : ", .") + pin + "(" + port + ")";
        };
        for (const auto& pin : found->second.inputs) connect(pin, "input");
        for (const auto& pin : found->second.outputs) connect(pin, "output");
        instances.push_back("  " + query.cell + " " + instance + " (" + connections + ");");
    }

    std::string text = "module dcalc_top (";
    for (std::size_t index = 0; index < ports.size(); ++index) text += (index ? ", " : "") + ports[index];
    text += ");\n";
    for (const auto& line : declarations) text += line + "\n";
    for (const auto& line : instances) text += line + "\n";
    return text + "endmodule\n";
}

// The first library read sets the command units, so the library's own units
// are reported before set_cmd_units changes them for the queries.
std::string dcalc_script(const std::string& liberty_path, const std::string& netlist_path,
                         const std::vector<DcalcQuery>& queries) {
    if (queries.empty()) throw std::runtime_error("dcalc script: no queries");
    std::string text = "read_liberty " + tcl_word(liberty_path) + "\n";
    text += "puts \"" + marker + " library units\"\nreport_units\n";
    text += "set_cmd_units -time ns -capacitance pF\n";
    text += "puts \"" + marker + " command units\"\nreport_units\n";
    text += "read_verilog " + tcl_word(netlist_path) + "\nlink_design dcalc_top\n";
    for (std::size_t index = 0; index < queries.size(); ++index) {
        const DcalcQuery& query = queries[index];
        check_query(query, index);
        const std::string instance = "q" + std::to_string(index);
        text += "puts \"" + marker + " query " + std::to_string(index) + " begin\"\n";
        text += "set_input_transition " + exact_number(query.slew_ns) + " [get_ports " + instance + "_" +
                query.related_pin + "]\n";
        text += "set_load " + exact_number(query.load_pf) + " [get_ports " + instance + "_" + query.output + "]\n";
        text += "report_dcalc -from " + instance + "/" + query.related_pin + " -to " + instance + "/" + query.output +
                " -digits " + std::to_string(report_digits) + "\n";
        text += "puts \"" + marker + " query " + std::to_string(index) + " end\"\n";
    }
    return text + "puts \"" + marker + " dcalc end\"\n";
}

// ============================================================================
// log
// ============================================================================

namespace {

struct Arc {
    bool selected = false;
    bool output_rise = false;
    std::optional<double> delay, slew;
};

struct Edge {
    std::optional<double> delay_ns, slew_ns;
};

double finite_number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
        throw std::runtime_error(what + " '" + text + "' is not a finite number");
    return value;
}

// report_units prints 1ns, 1ps or 1.0e-11s for time, and 1pF or 1fF for
// capacitance; the result is in ns or pF.
double unit_scale(const std::string& text, char base) {
    static const std::regex form(R"(([0-9.eE+-]+)([munpf]?)([sF]))");
    std::smatch match;
    if (!std::regex_match(text, match, form) || match[3].str()[0] != base)
        throw std::runtime_error("unit '" + text + "' is not understood");
    static const std::map<std::string, double> prefix = {
        {"", 1.0}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    return finite_number(match[1], "unit") * prefix.at(match[2]) / (base == 's' ? 1e-9 : 1e-12);
}

// OpenSTA keeps values in single precision.
bool same_setting(double reported, double asked) {
    return std::abs(reported - asked) <= 1e-5 * std::abs(asked) + 1e-12;
}

}  // namespace

std::vector<DcalcValues> parse_dcalc(const std::string& log, const std::vector<DcalcQuery>& queries) {
    static const std::regex begin_line("approxeffort query ([0-9]+) begin");
    static const std::regex end_line("approxeffort query ([0-9]+) end");
    static const std::regex unit_line(R"(\s*(time|capacitance|resistance|voltage|current|power|distance) (\S+))");
    static const std::regex header_line(R"((Library|Cell|Arc sense|Arc type): (\S.*))");
    static const std::regex arc_line(R"((\S+) ([v^]) -> (\S+) ([v^]))");
    static const std::regex value_line(R"((Delay|Slew|Table value|PVT scale factor|Driver waveform slew) = (\S+))");
    static const std::regex axis_line(R"((?:-+|\|) +(\w+) = (\S+))");
    static const std::regex table_line(R"(P = \S+ V = \S+ T = \S+|\|( +\S+)+|v +-+|\S+ \|( +\S+)+|\.+|)");

    std::vector<DcalcValues> results;
    std::optional<double> library_ns, library_pf;
    std::string unit_block;
    std::string command_time, command_capacitance;
    bool finished = false;

    // query state
    std::optional<std::size_t> open;
    std::string sense;
    std::optional<Arc> arc;
    std::set<std::string> arcs_seen;
    Edge rise, fall;

    std::istringstream lines(log);
    std::string line;
    int number = 0;
    auto fail = [&](const std::string& reason) {
        std::string where = "dcalc log line " + std::to_string(number);
        if (open) where = where_of(queries[*open], *open) + ", log line " + std::to_string(number);
        throw std::runtime_error(where + ": " + reason + (line.empty() ? "" : ": '" + line + "'"));
    };
    auto close_arc = [&]() {
        if (!arc) return;
        if (!arc->delay) fail("an arc has no Delay line");
        if (!arc->slew) fail("an arc has no Slew line");
        if (arc->selected) {
            Edge& edge = arc->output_rise ? rise : fall;
            edge.delay_ns = *arc->delay * *library_ns;
            edge.slew_ns = *arc->slew * *library_ns;
        }
        arc.reset();
    };
    auto number_in = [&](const std::string& text, const std::string& what) {
        try {
            return finite_number(text, what);
        } catch (const std::runtime_error& error) {
            fail(error.what());
        }
        return 0.0;
    };
    auto unit_in = [&](const std::string& text, char base) {
        try {
            return unit_scale(text, base);
        } catch (const std::runtime_error& error) {
            fail(error.what());
        }
        return 0.0;
    };

    while (std::getline(lines, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const std::string folded = lower_case(line);
        if (folded.find("warning") != std::string::npos || folded.find("error") != std::string::npos)
            fail("sta reported a problem");
        if (finished) {
            if (!line.empty()) fail("a line after the end marker");
            continue;
        }
        std::smatch match;

        // outside a query
        if (!open) {
            if (line == marker + " library units" || line == marker + " command units") {
                unit_block = line;
            } else if (std::regex_match(line, match, unit_line)) {
                if (unit_block.empty()) fail("units outside a units report");
                if (unit_block == marker + " library units" && match[1] == "time")
                    library_ns = unit_in(match[2], 's');
                if (unit_block == marker + " library units" && match[1] == "capacitance")
                    library_pf = unit_in(match[2], 'F');
                if (unit_block == marker + " command units" && match[1] == "time") command_time = match[2];
                if (unit_block == marker + " command units" && match[1] == "capacitance") command_capacitance = match[2];
            } else if (std::regex_match(line, match, begin_line)) {
                const std::size_t index = std::stoul(match[1]);
                if (index >= queries.size())
                    fail("query " + std::to_string(index) + " in the log, " + std::to_string(queries.size()) +
                         " asked");
                if (index != results.size()) fail("query " + std::to_string(index) + " out of order");
                if (!library_ns || !library_pf) fail("no library units before the first query");
                if (command_time != "1ns" || command_capacitance != "1pF")
                    fail("command units are '" + command_time + "' and '" + command_capacitance +
                         "', not 1ns and 1pF");
                open = index;
                unit_block.clear();
                sense.clear();
                arcs_seen.clear();
                rise = Edge{};
                fall = Edge{};
            } else if (line == marker + " dcalc end") {
                finished = true;
            } else if (!line.empty()) {
                fail("a line outside any query");
            }
            continue;
        }

        // inside a query
        const DcalcQuery& query = queries[*open];
        if (std::regex_match(line, match, end_line)) {
            if (std::stoul(match[1]) != *open) fail("the end marker names another query");
            close_arc();
            if (!rise.delay_ns) fail("no arc to a rising output under " + query.timing_sense);
            if (!fall.delay_ns) fail("no arc to a falling output under " + query.timing_sense);
            results.push_back({*rise.delay_ns, *rise.slew_ns, *fall.delay_ns, *fall.slew_ns});
            open.reset();
        } else if (line.rfind(marker, 0) == 0) {
            fail("no end marker before the next marker");
        } else if (std::regex_match(line, match, header_line)) {
            close_arc();
            if (match[1] == "Cell" && match[2] != query.cell) fail("another cell");
            if (match[1] == "Arc sense") sense = match[2];
        } else if (std::regex_match(line, match, arc_line)) {
            close_arc();
            if (match[1] != query.related_pin || match[3] != query.output) fail("another pin pair");
            if (sense.empty()) fail("an arc before its sense");
            if (!arcs_seen.insert(sense + " " + line).second) fail("a repeated arc");
            Arc next;
            next.selected = sense == query.timing_sense;
            next.output_rise = match[4] == "^";
            if (next.selected) {
                const bool inverting = match[2] != match[4];
                if (inverting != (sense == "negative_unate")) fail("an arc against its sense " + sense);
                if ((next.output_rise ? rise : fall).delay_ns) fail("a second arc to the same output edge");
            }
            arc = next;
        } else if (std::regex_match(line, match, value_line)) {
            const double value = number_in(match[2], match[1]);
            if (match[1] == "Delay" || match[1] == "Slew") {
                if (!arc) fail("a value outside an arc");
                std::optional<double>& slot = match[1] == "Delay" ? arc->delay : arc->slew;
                if (slot) fail("a repeated " + std::string(match[1]) + " line");
                slot = value;
            }
        } else if (std::regex_match(line, match, axis_line)) {
            const double value = number_in(match[2], match[1]);
            if (match[1] == "input_net_transition" && !same_setting(value * *library_ns, query.slew_ns))
                fail("the input transition is not the one set");
            if (match[1] == "total_output_net_capacitance" && !same_setting(value * *library_pf, query.load_pf))
                fail("the output load is not the one set");
        } else if (!std::regex_match(line, table_line)) {
            fail("an unparsed line");
        }
    }

    line.clear();
    if (open) fail("no end marker");
    if (!finished) fail("no end marker for the run");
    if (results.size() != queries.size())
        fail(std::to_string(results.size()) + " queries in the log, " + std::to_string(queries.size()) + " asked");
    return results;
}

// ============================================================================
// run
// ============================================================================

std::vector<DcalcValues> run_dcalc(const std::string& liberty_path, const std::vector<DcalcQuery>& queries,
                                   const std::string& work_folder) {
    fs::create_directories(work_folder);
    const std::string netlist = (fs::path(work_folder) / "dcalc.v").string();
    const std::string script = (fs::path(work_folder) / "dcalc.tcl").string();
    const std::string log = (fs::path(work_folder) / "dcalc.log").string();

    std::ofstream(netlist) << dcalc_netlist(queries, liberty_cell_pins(liberty_path));
    std::ofstream(script) << dcalc_script(liberty_path, netlist, queries);
    const int status = run_logged("sta -no_init -no_splash -exit " + shell_quote(script), log);
    const std::string text = read_text_file(log);
    if (status != 0) throw std::runtime_error(exit_problem("sta", status) + " on " + script + ", see " + log);
    return parse_dcalc(text, queries);
}

}  // namespace approxeffort
