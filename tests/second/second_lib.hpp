// ============================================================================
// second_lib.hpp : decks, readers and limits of the second checks
// ============================================================================
#pragma once

#include <nlohmann/json.hpp>

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

namespace second_checks {

using nlohmann::json;

// ----------------------------------------------------------------------------
// method constants
// ----------------------------------------------------------------------------

inline constexpr double supply_volts     = 1.8;
inline constexpr double ramp_per_slew    = 1.0 / 0.6;
inline constexpr double drain_volts      = 0.1;
inline constexpr double current_per_wl   = 100e-9;
inline constexpr double nfet_width_um    = 0.65;
inline constexpr double nfet_length_um   = 0.15;
inline constexpr double pfet_width_um    = 1.0;
inline constexpr double pfet_length_um   = 0.15;
inline constexpr double tau_slew_s       = 0.01e-9;
inline constexpr double tau_load_low_f   = 9.52062e-15;
inline constexpr double tau_load_high_f  = 67.8883e-15;
inline constexpr double charge_ramp_s    = 1e-9;
inline constexpr double charge_load_f    = 0.5e-15;
inline constexpr double time_step_s      = 1e-12;
inline constexpr double edge_start_s     = 50e-12;
inline constexpr double settled_fraction = 0.01;

inline const std::string nfet_model = "msky130_fd_pr__nfet_01v8";
inline const std::string pfet_model = "msky130_fd_pr__pfet_01v8_hvt";

// ----------------------------------------------------------------------------
// limits
// ----------------------------------------------------------------------------

inline constexpr double current_limit     = 0.02;
inline constexpr double figure_limit      = 0.10;
inline constexpr double tau_limit         = 0.05;
inline constexpr double p_limit           = 0.05;
inline constexpr double p_floor           = 0.01;
inline constexpr double g_limit           = 0.02;
inline constexpr double shift_tolerance_v = 1e-6;
inline constexpr double point_limit       = 2e-4;
inline constexpr double slow_limit_ps     = 0.01;
inline constexpr double slow_limit_share  = 0.01;
inline constexpr double path_print_ns     = 0.5e-4;
inline constexpr double path_print_pf     = 0.5e-4;

// ----------------------------------------------------------------------------
// files and JSON
// ----------------------------------------------------------------------------

inline std::string read_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

inline void write_file(const std::string& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << text;
    if (!out) throw std::runtime_error("write failed on " + path);
}

// SHA-256 of a file in hex, from coreutils' sha256sum.
inline std::string file_sha256(const std::string& path) {
    if (!std::ifstream(path)) throw std::runtime_error("cannot read " + path);
    FILE* pipe = ::popen(("sha256sum '" + path + "'").c_str(), "r");
    if (pipe == nullptr) throw std::runtime_error("cannot run sha256sum on " + path);
    char buffer[128] = {};
    const std::size_t count = std::fread(buffer, 1, sizeof buffer - 1, pipe);
    const int status = ::pclose(pipe);
    const std::string digest(buffer, std::min<std::size_t>(count, 64));
    if (status != 0 || digest.size() != 64 || digest.find_first_not_of("0123456789abcdef") != std::string::npos)
        throw std::runtime_error("sha256sum of " + path + " failed");
    return digest;
}

inline json load_json(const std::string& path) {
    try {
        return json::parse(read_file(path));
    } catch (const json::exception& error) {
        throw std::runtime_error(path + " is not valid JSON: " + error.what());
    }
}

inline const json& member(const json& node, const std::string& key, const std::string& where) {
    if (!node.is_object() || !node.contains(key)) throw std::runtime_error(where + " lacks \"" + key + "\"");
    return node.at(key);
}

inline double number(const json& node, const std::string& key, const std::string& where) {
    const json& value = member(node, key, where);
    if (!value.is_number()) throw std::runtime_error(where + "." + key + " is not a number");
    const double result = value.get<double>();
    if (!std::isfinite(result)) throw std::runtime_error(where + "." + key + " is not finite");
    return result;
}

inline std::string text_of(const json& node, const std::string& key, const std::string& where) {
    const json& value = member(node, key, where);
    if (!value.is_string()) throw std::runtime_error(where + "." + key + " is not a string");
    return value.get<std::string>();
}

inline const json& array_of(const json& node, const std::string& key, const std::string& where) {
    const json& value = member(node, key, where);
    if (!value.is_array() || value.empty()) throw std::runtime_error(where + "." + key + " is not a non-empty array");
    return value;
}

// ----------------------------------------------------------------------------
// decks
// ----------------------------------------------------------------------------

inline std::string si(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

inline std::string fill(std::string text, const std::map<std::string, std::string>& values, const std::string& name) {
    for (const auto& [key, value] : values) {
        const std::string mark = "{{" + key + "}}";
        std::size_t at = text.find(mark);
        if (at == std::string::npos) throw std::runtime_error(name + " has no " + mark);
        for (; at != std::string::npos; at = text.find(mark, at + value.size())) text.replace(at, mark.size(), value);
    }
    const std::size_t open = text.find("{{");
    if (open != std::string::npos)
        throw std::runtime_error(name + " keeps an unfilled mark " + text.substr(open, text.find("}}", open) - open + 2));
    return text;
}

// One transient run with a single input edge from the settled state. The
// edge direction is forced in both measurements, so an output that moves the
// wrong way leaves the delay undefined and the check fails.
struct EdgeRun {
    std::string label;
    bool input_rises;
    double ramp_s;
    double load_f;
    std::string setup;
    std::string readback;
    std::string input = "a";
};

inline double edge_stop(const EdgeRun& run) {
    return edge_start_s + run.ramp_s + 1e-9 + run.load_f * 80e-12 / 1e-15;
}

inline std::string edge_deck(const EdgeRun& run) {
    const double first = run.input_rises ? 0.0 : supply_volts;
    const double second = supply_volts - first;
    const double stop = edge_stop(run);
    const double half = supply_volts / 2;
    std::ostringstream deck;
    deck << "* " << run.label << "\n"
         << run.setup
         << "alter v" << run.input << " pwl = [ 0 " << si(first) << " " << si(edge_start_s) << " " << si(first)
         << " " << si(edge_start_s + run.ramp_s) << " " << si(second) << " ]\n"
         << "alter @cload[capacitance] = " << si(run.load_f) << "\n"
         << "tran " << si(time_step_s) << " " << si(stop) << " 0 " << si(time_step_s) << "\n"
         << "meas tran t_in when v(" << run.input << ")=" << si(half) << (run.input_rises ? " rise=1" : " fall=1")
         << "\n"
         << "meas tran t_out when v(y)=" << si(half) << (run.input_rises ? " fall=1" : " rise=1") << "\n"
         << "meas tran v_end find v(y) at=" << si(stop - 2 * time_step_s) << "\n"
         << "let delay = t_out - t_in\n"
         << "echo \"SECOND " << run.label << " delay=$&delay end=$&v_end" << run.readback << "\"\n"
         << "destroy all\n\n";
    return deck.str();
}

inline std::string charge_deck(const std::string& label, bool input_rises, const std::string& input = "a",
                               const std::string& setup = "") {
    const double first = input_rises ? 0.0 : supply_volts;
    const double second = supply_volts - first;
    const double stop = edge_start_s + charge_ramp_s + 3e-9;
    std::ostringstream deck;
    deck << "* " << label << "\n"
         << setup
         << "alter v" << input << " pwl = [ 0 " << si(first) << " " << si(edge_start_s) << " " << si(first) << " "
         << si(edge_start_s + charge_ramp_s) << " " << si(second) << " ]\n"
         << "alter @cload[capacitance] = " << si(charge_load_f) << "\n"
         << "tran " << si(time_step_s) << " " << si(stop) << " 0 " << si(time_step_s) << "\n"
         << "meas tran q_source integ i(v" << input << ") from=0 to=" << si(stop) << "\n"
         << "meas tran v_end find v(y) at=" << si(stop - 2 * time_step_s) << "\n"
         << "echo \"SECOND " << label << " charge=$&q_source end=$&v_end\"\n"
         << "destroy all\n\n";
    return deck.str();
}

// ----------------------------------------------------------------------------
// ngspice sessions
// ----------------------------------------------------------------------------

using Values = std::map<std::string, double>;

inline double parse_number(const std::string& token, const std::string& where) {
    if (token.empty()) throw std::runtime_error(where + " has no value, so its measurement failed");
    char* end = nullptr;
    const double value = std::strtod(token.c_str(), &end);
    if (end != token.c_str() + token.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": unparsed number \"" + token + "\"");
    return value;
}

// Lines "SECOND label key=value ..." become entries "label.key".
inline Values parse_log(const std::string& text, const std::string& log_path) {
    Values values;
    bool complete = false;
    std::istringstream log(text);
    for (std::string line; std::getline(log, line);) {
        if (line.rfind("SECOND ", 0) != 0) continue;
        std::istringstream fields(line.substr(7));
        std::string label;
        fields >> label;
        if (label == "complete") {
            complete = true;
            continue;
        }
        for (std::string field; fields >> field;) {
            const std::size_t equals = field.find('=');
            if (equals == std::string::npos) throw std::runtime_error(log_path + ": garbled field \"" + field + "\"");
            const std::string key = label + "." + field.substr(0, equals);
            values[key] = parse_number(field.substr(equals + 1), log_path + " " + key);
        }
    }
    if (!complete) throw std::runtime_error(log_path + " has no completion line");
    return values;
}

inline Values run_session(const std::string& work, const std::string& name, const std::string& deck) {
    const std::string deck_path = work + "/" + name + ".sp";
    const std::string log_path = work + "/" + name + ".log";
    write_file(deck_path, deck);
    std::remove(log_path.c_str());

    const std::string command = "ngspice -b '" + deck_path + "' > '" + log_path + "' 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0) throw std::runtime_error("ngspice failed on " + deck_path + ", see " + log_path);
    return parse_log(read_file(log_path), log_path);
}

inline double value_of(const Values& values, const std::string& key, const std::string& session) {
    const auto found = values.find(key);
    if (found == values.end()) throw std::runtime_error(session + " gave no " + key);
    return found->second;
}

inline void require_settled(const Values& values, const std::string& label, bool output_rises,
                            const std::string& session) {
    const double end = value_of(values, label + ".end", session);
    const double target = output_rises ? supply_volts : 0.0;
    if (std::fabs(end - target) > settled_fraction * supply_volts)
        throw std::runtime_error(session + " " + label + ": output ends at " + si(end) + " V, not settled");
}

inline double delay_of(const Values& values, const std::string& label, bool output_rises,
                       const std::string& session) {
    require_settled(values, label, output_rises, session);
    const double delay = value_of(values, label + ".delay", session);
    if (delay <= 0) throw std::runtime_error(session + " " + label + ": delay " + si(delay) + " s is not positive");
    return delay;
}

// ----------------------------------------------------------------------------
// Liberty tables
// ----------------------------------------------------------------------------

struct LibertyGroup {
    std::string kind;
    std::vector<std::string> arguments;
    std::vector<std::pair<std::string, std::string>> simple;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;
    std::vector<LibertyGroup> groups;
};

struct LibertyToken {
    enum Kind { word, quoted, mark, end } kind = end;
    std::string text;
    int line = 0;
};

class LibertyLexer {
public:
    LibertyLexer(const std::string& text, const std::string& where) : text_(text), where_(where) {}

    LibertyToken next() {
        skip();
        LibertyToken token;
        token.line = line_;
        if (at_ >= text_.size()) return token;
        const char first = text_[at_];
        if (first == '"') {
            const std::size_t close = text_.find('"', at_ + 1);
            if (close == std::string::npos) fail("an unterminated string");
            token.kind = LibertyToken::quoted;
            token.text = text_.substr(at_ + 1, close - at_ - 1);
            line_ += static_cast<int>(std::count(token.text.begin(), token.text.end(), '\n'));
            at_ = close + 1;
            return token;
        }
        if (std::string("(){}:;,").find(first) != std::string::npos) {
            token.kind = LibertyToken::mark;
            token.text = std::string(1, first);
            ++at_;
            return token;
        }
        const std::size_t start = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) &&
               std::string("(){}:;,\"\\").find(text_[at_]) == std::string::npos)
            ++at_;
        if (at_ == start) fail("a stray \"" + std::string(1, first) + "\"");
        token.kind = LibertyToken::word;
        token.text = text_.substr(start, at_ - start);
        return token;
    }

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error(where_ + " line " + std::to_string(line_) + ": " + what);
    }

private:
    // A backslash joins lines inside a value list, so it is read as space.
    void skip() {
        while (at_ < text_.size()) {
            const char here = text_[at_];
            if (here == '\n') {
                ++line_;
                ++at_;
            } else if (std::isspace(static_cast<unsigned char>(here)) || here == '\\') {
                ++at_;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                const std::size_t close = text_.find("*/", at_ + 2);
                if (close == std::string::npos) fail("an unterminated comment");
                line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + close, '\n'));
                at_ = close + 2;
            } else {
                return;
            }
        }
    }

    const std::string& text_;
    std::string where_;
    std::size_t at_ = 0;
    int line_ = 1;
};

inline bool is_mark(const LibertyToken& token, char mark) {
    return token.kind == LibertyToken::mark && token.text[0] == mark;
}

// the statements of one group, up to its closing brace or the end of the text
inline void parse_statements(LibertyLexer& lexer, LibertyGroup& group, bool nested) {
    for (LibertyToken name = lexer.next();; name = lexer.next()) {
        if (name.kind == LibertyToken::end) {
            if (nested) lexer.fail("group " + group.kind + " is not closed");
            return;
        }
        if (is_mark(name, '}')) {
            if (!nested) lexer.fail("a \"}\" without its group");
            return;
        }
        if (name.kind != LibertyToken::word) lexer.fail("\"" + name.text + "\" where a name was expected");

        LibertyToken next = lexer.next();
        if (is_mark(next, ':')) {
            std::string value;
            for (LibertyToken part = lexer.next(); !is_mark(part, ';'); part = lexer.next()) {
                if (part.kind == LibertyToken::end || part.kind == LibertyToken::mark)
                    lexer.fail("attribute " + name.text + " does not end with \";\"");
                value += (value.empty() ? "" : " ") + part.text;
            }
            if (value.empty()) lexer.fail("attribute " + name.text + " has no value");
            group.simple.emplace_back(name.text, value);
            continue;
        }
        if (!is_mark(next, '(')) lexer.fail("\"" + next.text + "\" after " + name.text);

        std::vector<std::string> arguments;
        LibertyToken part = lexer.next();
        if (!is_mark(part, ')')) {
            for (;; part = lexer.next()) {
                if (part.kind != LibertyToken::word && part.kind != LibertyToken::quoted)
                    lexer.fail(name.text + " has a garbled argument list");
                arguments.push_back(part.text);
                part = lexer.next();
                if (is_mark(part, ')')) break;
                if (!is_mark(part, ',')) lexer.fail(name.text + " has a garbled argument list");
            }
        }

        next = lexer.next();
        if (is_mark(next, ';')) {
            group.complex.emplace_back(name.text, arguments);
        } else if (is_mark(next, '{')) {
            LibertyGroup child;
            child.kind = name.text;
            child.arguments = arguments;
            parse_statements(lexer, child, true);
            group.groups.push_back(std::move(child));
        } else {
            lexer.fail(name.text + " (...) is followed by neither \";\" nor \"{\"");
        }
    }
}

inline LibertyGroup parse_liberty(const std::string& text, const std::string& where) {
    LibertyLexer lexer(text, where);
    LibertyGroup top;
    parse_statements(lexer, top, false);
    if (top.groups.size() != 1 || top.groups[0].kind != "library" || !top.simple.empty() || !top.complex.empty())
        throw std::runtime_error(where + " is not one library group");
    return top.groups[0];
}

// the one child group of a kind whose first argument is name, or of any name
// when name is empty
inline const LibertyGroup& liberty_child(const LibertyGroup& parent, const std::string& kind, const std::string& name,
                                         const std::string& where) {
    const LibertyGroup* found = nullptr;
    for (const LibertyGroup& group : parent.groups) {
        if (group.kind != kind) continue;
        if (!name.empty() && (group.arguments.empty() || group.arguments[0] != name)) continue;
        if (found) throw std::runtime_error(where + " has more than one " + kind + " " + name);
        found = &group;
    }
    if (!found) throw std::runtime_error(where + " has no " + kind + " " + name);
    return *found;
}

inline std::string liberty_simple(const LibertyGroup& group, const std::string& name, const std::string& where) {
    const std::string* found = nullptr;
    for (const auto& [key, value] : group.simple) {
        if (key != name) continue;
        if (found) throw std::runtime_error(where + " has " + name + " twice");
        found = &value;
    }
    if (!found) throw std::runtime_error(where + " has no " + name);
    return *found;
}

inline const std::vector<std::string>& liberty_complex(const LibertyGroup& group, const std::string& name,
                                                       const std::string& where) {
    const std::vector<std::string>* found = nullptr;
    for (const auto& [key, arguments] : group.complex) {
        if (key != name) continue;
        if (found) throw std::runtime_error(where + " has " + name + " twice");
        found = &arguments;
    }
    if (!found || found->empty()) throw std::runtime_error(where + " has no " + name);
    return *found;
}

inline std::vector<double> liberty_numbers(const std::string& list, const std::string& where) {
    std::vector<double> numbers;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = list.find(',', start);
        std::string item = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        item.erase(0, item.find_first_not_of(" \t\r\n"));
        item.erase(item.find_last_not_of(" \t\r\n") + 1);
        numbers.push_back(parse_number(item, where));
        if (comma == std::string::npos) return numbers;
        start = comma + 1;
    }
}

struct LibertyTable {
    std::string template_name;
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

// the one timing group of pin from related
inline const LibertyGroup& liberty_timing(const LibertyGroup& library, const std::string& cell,
                                          const std::string& pin, const std::string& related,
                                          const std::string& where) {
    const LibertyGroup& cell_group = liberty_child(library, "cell", cell, where);
    const std::string at_cell = where + " cell " + cell;
    const LibertyGroup& pin_group = liberty_child(cell_group, "pin", pin, at_cell);
    const std::string at_pin = at_cell + " pin " + pin;

    const LibertyGroup* timing = nullptr;
    for (const LibertyGroup& group : pin_group.groups) {
        if (group.kind != "timing" || liberty_simple(group, "related_pin", at_pin + " timing") != related) continue;
        if (timing) throw std::runtime_error(at_pin + " has more than one timing group from " + related);
        timing = &group;
    }
    if (!timing) throw std::runtime_error(at_pin + " has no timing group from " + related);
    return *timing;
}

// one table of the timing group of pin from related, in the file's own units
inline LibertyTable liberty_table(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                                  const std::string& related, const std::string& name, const std::string& where) {
    const LibertyGroup& timing = liberty_timing(library, cell, pin, related, where);
    const std::string at_pin = where + " cell " + cell + " pin " + pin;
    const std::string at = at_pin + " from " + related + " " + name;
    const LibertyGroup& table_group = liberty_child(timing, name, "", at_pin + " from " + related);

    LibertyTable table;
    if (table_group.arguments.size() == 1) table.template_name = table_group.arguments[0];
    const std::vector<std::string>& index_1 = liberty_complex(table_group, "index_1", at);
    const std::vector<std::string>& index_2 = liberty_complex(table_group, "index_2", at);
    if (index_1.size() != 1 || index_2.size() != 1) throw std::runtime_error(at + " has an index of several lists");
    table.index_1 = liberty_numbers(index_1[0], at + " index_1");
    table.index_2 = liberty_numbers(index_2[0], at + " index_2");
    for (const std::string& row : liberty_complex(table_group, "values", at))
        table.values.push_back(liberty_numbers(row, at + " values"));
    if (table.values.size() != table.index_1.size())
        throw std::runtime_error(at + " has " + std::to_string(table.values.size()) + " rows for " +
                                 std::to_string(table.index_1.size()) + " index_1 points");
    for (const std::vector<double>& row : table.values)
        if (row.size() != table.index_2.size())
            throw std::runtime_error(at + " has a row of " + std::to_string(row.size()) + " values for " +
                                     std::to_string(table.index_2.size()) + " index_2 points");
    return table;
}

// position of value on an axis, unique within a relative tolerance
inline std::size_t axis_position(const std::vector<double>& axis, double value, double tolerance,
                                 const std::string& where) {
    std::size_t found = axis.size();
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (std::fabs(axis[k] - value) > tolerance * std::fabs(value)) continue;
        if (found != axis.size()) throw std::runtime_error(where + " holds " + si(value) + " twice");
        found = k;
    }
    if (found == axis.size()) throw std::runtime_error(where + " has no point at " + si(value));
    return found;
}

// ----------------------------------------------------------------------------
// result rows
// ----------------------------------------------------------------------------

struct Row {
    std::string id;
    std::string figure;
    std::string unit;
    double flow = 0;
    double second = 0;
    std::string difference;
    std::string limit;
    bool pass = false;
    std::string failure;
    std::vector<std::string> notes;
};

inline std::string percent(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%+.3f%%", 100 * value);
    return buffer;
}

inline Row figure_row(const std::string& id, const std::string& figure, const std::string& unit, double flow,
                      double second) {
    Row row;
    row.id = id;
    row.figure = figure;
    row.unit = unit;
    row.flow = flow;
    row.second = second;
    return row;
}

inline Row relative_row(const std::string& id, const std::string& figure, const std::string& unit, double flow,
                        double second, double limit) {
    Row row = figure_row(id, figure, unit, flow, second);
    const double difference = (second - flow) / std::fabs(flow);
    row.difference = percent(difference);
    char text[40];
    std::snprintf(text, sizeof text, "%g%%", 100 * limit);
    row.limit = text;
    row.pass = std::isfinite(difference) && std::fabs(difference) <= limit;
    return row;
}

// A row judged on the absolute difference against the given limit.
inline Row absolute_row(const std::string& id, const std::string& figure, const std::string& unit, double flow,
                        double second, double limit) {
    Row row = figure_row(id, figure, unit, flow, second);
    char text[40];
    std::snprintf(text, sizeof text, "%+.4f", second - flow);
    row.difference = text;
    std::snprintf(text, sizeof text, "%.4f", limit);
    row.limit = text;
    row.pass = std::isfinite(flow) && std::isfinite(second) && std::fabs(second - flow) <= limit;
    return row;
}

// The limit is the larger of 5 % of the flow's p and the floor.
inline Row intercept_row(const std::string& id, const std::string& figure, double flow, double second) {
    return absolute_row(id, figure, "", flow, second, std::max(p_limit * std::fabs(flow), p_floor));
}

inline Row effect_row(const std::string& id, const std::string& figure, double flow, double second) {
    Row row = relative_row(id, figure, "ps", flow, second, figure_limit);
    if ((flow > 0) != (second > 0)) {
        row.pass = false;
        row.difference += " sign";
    }
    return row;
}

inline Row failed_row(const std::string& id, const std::string& figure, const std::string& message) {
    Row row = figure_row(id, figure, "", 0, 0);
    row.failure = message;
    return row;
}

// the line that names a row outside its limit by its values
inline std::string outside_message(const Row& row) {
    const std::string unit = row.unit.empty() ? "" : " " + row.unit;
    char text[400];
    std::snprintf(text, sizeof text, "second computation outside its limit: %s flow %.6g%s, second %.6g%s, limit %s",
                  row.figure.c_str(), row.flow, unit.c_str(), row.second, unit.c_str(), row.limit.c_str());
    return text;
}

inline void print(const Row& row) {
    if (!row.failure.empty()) {
        std::printf("%-4s %-34s FAIL  %s\n", row.id.c_str(), row.figure.c_str(), row.failure.c_str());
        return;
    }
    std::printf("%-4s %-34s %-4s %12.6g %12.6g %12s %10s  %s\n", row.id.c_str(), row.figure.c_str(),
                row.unit.c_str(), row.flow, row.second, row.difference.c_str(), row.limit.c_str(),
                row.pass ? "PASS" : "FAIL");
    for (const std::string& note : row.notes) std::printf("     %s\n", note.c_str());
    if (!row.pass) std::printf("     %s\n", outside_message(row).c_str());
}

// ----------------------------------------------------------------------------
// inputs of the flow
// ----------------------------------------------------------------------------

// A model that cannot be read keeps its reason, so that only the rows which
// need it fail.
struct Inputs {
    std::string root;
    std::string work;
    std::string kit;
    json factors;
    std::map<std::string, json> models;
    std::map<std::string, std::string> unread_models;
    json inverter_points;
    std::string inverter_model_sha256;
    std::string inverter_slow_liberty;
    std::string inverter_typical_liberty;
    std::string mapping_liberty_path;
    std::string mapping_log_path;
};

inline std::string model_path(const std::string& cell) { return "build/model/sky130_fd_sc_hd__" + cell + ".json"; }

inline const json& model_of(const Inputs& inputs, const std::string& cell) {
    const auto found = inputs.models.find(cell);
    if (found != inputs.models.end()) return found->second;
    const auto unread = inputs.unread_models.find(cell);
    if (unread != inputs.unread_models.end()) throw std::runtime_error(unread->second);
    throw std::runtime_error(model_path(cell) + " was not read");
}

inline std::vector<double> numbers_of(const json& node, const std::string& key, const std::string& where) {
    std::vector<double> values;
    for (const json& value : array_of(node, key, where)) {
        if (!value.is_number() || !std::isfinite(value.get<double>()))
            throw std::runtime_error(where + "." + key + " holds something other than a finite number");
        values.push_back(value.get<double>());
    }
    return values;
}

// position of the least value, the first on a tie
inline std::size_t least_position(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("no values to take the least of");
    return static_cast<std::size_t>(std::min_element(values.begin(), values.end()) - values.begin());
}

inline double mean_pin(const json& model, const std::string& pin, const std::string& where) {
    const json& entry = member(member(model, "pins", where), pin, where + ".pins");
    const std::string at = where + ".pins." + pin;
    const double rise = number(entry, "rise_pf", at);
    const double fall = number(entry, "fall_pf", at);
    if (rise <= 0 || fall <= 0) throw std::runtime_error(at + " has a capacitance that is not positive");
    return 0.5 * (rise + fall) * 1e-12;
}

inline const json& only_group(const json& model, const std::string& related, const std::string& where) {
    const json* found = nullptr;
    for (const json& group : array_of(model, "groups", where)) {
        if (text_of(group, "related_pin", where + ".groups") != related) continue;
        if (found) throw std::runtime_error(where + " has more than one group from " + related);
        found = &group;
    }
    if (!found) throw std::runtime_error(where + " has no group from " + related);
    return *found;
}

inline const json& only_effect(const json& group, const std::string& edge, const std::string& where) {
    const json* found = nullptr;
    for (const json& entry : array_of(group, "factor_effects", where)) {
        if (text_of(entry, "edge", where) != edge || text_of(entry, "quantity", where) != "delay") continue;
        if (found) throw std::runtime_error(where + " has more than one " + edge + " delay effect");
        found = &entry;
    }
    if (!found) throw std::runtime_error(where + " has no " + edge + " delay effect");
    return *found;
}

// The surrogate holds the design state only, so the points must name it.
inline int design_state(const json& group, const std::string& where) {
    const json& states = array_of(group, "design_states", where);
    if (states.size() != 1 || !states.at(0).is_number_integer())
        throw std::runtime_error(where + ".design_states is not one state");
    return states.at(0).get<int>();
}

// ----------------------------------------------------------------------------
// cells of the sample and their side states
// ----------------------------------------------------------------------------

using Levels = std::map<std::string, bool>;

struct CellBench {
    std::string name;
    std::string function;
    std::vector<std::string> inputs;
    std::function<bool(const Levels&)> output;
};

inline const std::vector<CellBench> sample_cells = {
    {"inv_1", "!A", {"A"}, [](const Levels& in) { return !in.at("A"); }},
    {"bufinv_8", "!A", {"A"}, [](const Levels& in) { return !in.at("A"); }},
    {"a21oi_1", "!((A1&A2) | B1)", {"A1", "A2", "B1"},
     [](const Levels& in) { return !((in.at("A1") && in.at("A2")) || in.at("B1")); }},
};

inline const CellBench& cell_bench(const std::string& name) {
    for (const CellBench& cell : sample_cells)
        if (cell.name == name) return cell;
    throw std::runtime_error("no bench for " + name);
}

// deck net and source suffix of a pin
inline std::string net_of(const std::string& pin) {
    std::string net = pin;
    for (char& letter : net) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return net;
}

struct SideState {
    Levels levels;
    bool negative = true;
};

// The states of one input in the flow's numbering: ascending vector of the
// other inputs, with the first of them in port order as the most significant
// bit. Only states in which the output follows the input are kept.
inline std::vector<SideState> side_states(const CellBench& cell, const std::string& related) {
    if (std::find(cell.inputs.begin(), cell.inputs.end(), related) == cell.inputs.end())
        throw std::runtime_error(cell.name + " has no input " + related);
    std::vector<std::string> sides;
    for (const std::string& pin : cell.inputs)
        if (pin != related) sides.push_back(pin);

    std::vector<SideState> states;
    for (unsigned vector = 0; vector < (1u << sides.size()); ++vector) {
        SideState state;
        for (std::size_t k = 0; k < sides.size(); ++k)
            state.levels[sides[k]] = ((vector >> (sides.size() - 1 - k)) & 1u) != 0;
        Levels low = state.levels;
        Levels high = state.levels;
        low[related] = false;
        high[related] = true;
        if (cell.output(low) == cell.output(high)) continue;
        state.negative = !cell.output(high);
        states.push_back(state);
    }
    return states;
}

// A group holds the states of its own sense only, so a binate input counts
// its states per group.
inline SideState group_state(const CellBench& cell, const json& group, const std::string& related, int number,
                             const std::string& where) {
    const std::string sense = text_of(group, "timing_sense", where);
    if (sense != "negative_unate" && sense != "positive_unate")
        throw std::runtime_error(where + " has the timing sense \"" + sense + "\"");
    std::vector<SideState> states;
    for (const SideState& state : side_states(cell, related))
        if (state.negative == (sense == "negative_unate")) states.push_back(state);
    if (number < 0 || static_cast<std::size_t>(number) >= states.size())
        throw std::runtime_error(where + " names side state " + std::to_string(number) + " of " + related +
                                 ", outside the " + sense + " states of " + cell.name + " (count " +
                                 std::to_string(states.size()) + ")");
    return states[static_cast<std::size_t>(number)];
}

inline std::string levels_text(const Levels& levels) {
    if (levels.empty()) return "no side inputs";
    std::string text;
    for (const auto& [pin, high] : levels) text += (text.empty() ? "" : " ") + pin + (high ? "=1" : "=0");
    return text;
}

inline std::string side_setup(const Levels& levels) {
    std::string setup;
    for (const auto& [pin, high] : levels) {
        const std::string level = si(high ? supply_volts : 0.0);
        setup += "alter v" + net_of(pin) + " pwl = [ 0 " + level + " 1 " + level + " ]\n";
    }
    return setup;
}

// The model must be of the cell and function that the bench was written for.
inline void require_cell(const json& model, const CellBench& cell, const std::string& where) {
    const std::string name = text_of(model, "cell", where);
    if (name != "sky130_fd_sc_hd__" + cell.name)
        throw std::runtime_error(where + " is of " + name + ", not of " + cell.name);
    const std::string function = text_of(member(model, "functions", where), "Y", where + ".functions");
    if (function != cell.function)
        throw std::runtime_error(where + " gives Y = " + function + ", the bench is for Y = " + cell.function);
}

// ----------------------------------------------------------------------------
// check 1 : threshold voltages
// ----------------------------------------------------------------------------

inline std::vector<Row> threshold_rows(const Values& values) {
    const double target_n = current_per_wl * nfet_width_um / nfet_length_um;
    const double target_p = current_per_wl * pfet_width_um / pfet_length_um;
    return {relative_row("1a", "nfet drain current at Vth,n", "nA", target_n * 1e9,
                         value_of(values, "device.drain_n", "device") * 1e9, current_limit),
            relative_row("1b", "pfet drain current at Vth,p", "nA", target_p * 1e9,
                         value_of(values, "device.drain_p", "device") * 1e9, current_limit)};
}

inline std::vector<Row> check_threshold(const Inputs& inputs) {
    const std::string where = "reports/factor_table.json";
    const double vth_n = number(inputs.factors, "vth_n_volts", where);
    const double vth_p = number(inputs.factors, "vth_p_volts", where);

    const std::string deck = fill(read_file(inputs.root + "/tests/second/device.sp"),
                                  {{"PDK_ROOT", inputs.kit},
                                   {"VGS_N", si(vth_n)},
                                   {"VDS", si(drain_volts)},
                                   {"W_N", si(nfet_width_um)},
                                   {"L_N", si(nfet_length_um)},
                                   {"VG_P", si(supply_volts + vth_p)},
                                   {"VD_P", si(supply_volts - drain_volts)},
                                   {"W_P", si(pfet_width_um)},
                                   {"L_P", si(pfet_length_um)}},
                                  "device.sp");
    return threshold_rows(run_session(inputs.work, "device", deck));
}

// ----------------------------------------------------------------------------
// check 2 : input capacitance of every related pin
// ----------------------------------------------------------------------------

struct PinCase {
    std::string id;
    std::string cell;
    std::string pin;
};

inline const std::vector<PinCase> pin_cases = {
    {"2a", "inv_1", "A"}, {"2b", "bufinv_8", "A"}, {"2c", "a21oi_1", "A1"}, {"2d", "a21oi_1", "A2"},
    {"2e", "a21oi_1", "B1"},
};

inline std::string pin_figure(const PinCase& item) { return item.cell + " " + item.pin + " input capacitance"; }

// A pin with one side state needs no model, so tau rests on no figure of the
// flow. With several, the design state of the group is taken.
inline SideState pin_state(const Inputs& inputs, const PinCase& item) {
    const CellBench& cell = cell_bench(item.cell);
    const std::vector<SideState> states = side_states(cell, item.pin);
    if (states.empty()) throw std::runtime_error("Y of " + cell.name + " does not follow " + item.pin);
    if (states.size() == 1) return states[0];

    const std::string where = model_path(item.cell);
    const json& model = model_of(inputs, item.cell);
    require_cell(model, cell, where);
    const json& group = only_group(model, item.pin, where);
    return group_state(cell, group, item.pin, design_state(group, where), where + " " + item.pin);
}

inline std::string charge_runs(const std::string& pin, const SideState& state) {
    const std::string setup = side_setup(state.levels);
    return "* input charge of " + pin + ", " + levels_text(state.levels) + "\n" +
           charge_deck("charge_" + pin + "_rise", true, net_of(pin), setup) +
           charge_deck("charge_" + pin + "_fall", false, net_of(pin), setup);
}

// input capacitance in farads from the two slow-ramp charges
inline double input_capacitance(const Values& values, const std::string& pin, const SideState& state,
                                const std::string& session) {
    const std::string label = "charge_" + pin;
    const double rise = -value_of(values, label + "_rise.charge", session) / supply_volts;
    const double fall = value_of(values, label + "_fall.charge", session) / supply_volts;
    if (rise <= 0 || fall <= 0)
        throw std::runtime_error(pin + " input charge has the wrong sign (rise " + si(rise) + " F, fall " + si(fall) +
                                 " F)");
    require_settled(values, label + "_rise", !state.negative, session);
    require_settled(values, label + "_fall", state.negative, session);
    return 0.5 * (rise + fall);
}

// ----------------------------------------------------------------------------
// check 3 : tau
// ----------------------------------------------------------------------------

inline std::string tau_runs() {
    const double ramp = tau_slew_s * ramp_per_slew;
    std::string runs = "* tau loads at the smallest slew\n";
    for (const auto& [name, load] : {std::pair{"low", tau_load_low_f}, std::pair{"high", tau_load_high_f}}) {
        runs += edge_deck({std::string("tau_") + name + "_fall", true, ramp, load, "", ""});
        runs += edge_deck({std::string("tau_") + name + "_rise", false, ramp, load, "", ""});
    }
    return runs;
}

// tau in seconds from the two loads, mean of rise and fall delay
inline double tau_of(const Values& values, double input_f) {
    if (!(input_f > 0) || !std::isfinite(input_f)) throw std::runtime_error("no inv_1 input capacitance from check 2");
    auto mean_delay = [&](const std::string& name) {
        return 0.5 * (delay_of(values, "tau_" + name + "_fall", false, "inv_1") +
                      delay_of(values, "tau_" + name + "_rise", true, "inv_1"));
    };
    const double low = mean_delay("low");
    const double high = mean_delay("high");
    return (high - low) / ((tau_load_high_f - tau_load_low_f) / input_f);
}

// ----------------------------------------------------------------------------
// check 4 : logical effort of every group and output edge
// ----------------------------------------------------------------------------

struct EffortCase {
    std::string p_id;
    std::string g_id;
    std::string cell;
    std::string related;
    std::string edge;
};

inline const std::vector<EffortCase> effort_cases = {
    {"4a", "7a", "inv_1", "A", "fall"},    {"4b", "7b", "inv_1", "A", "rise"},
    {"4c", "7c", "bufinv_8", "A", "fall"}, {"4d", "7d", "bufinv_8", "A", "rise"},
    {"4e", "7e", "a21oi_1", "A1", "fall"}, {"4f", "7f", "a21oi_1", "A1", "rise"},
    {"4g", "7g", "a21oi_1", "A2", "fall"}, {"4h", "7h", "a21oi_1", "A2", "rise"},
    {"4i", "7i", "a21oi_1", "B1", "fall"}, {"4j", "7j", "a21oi_1", "B1", "rise"},
};

inline std::string effort_figure(const EffortCase& item, const std::string& quantity) {
    return item.cell + " " + item.related + " " + item.edge + " " + quantity;
}

inline const json& smallest_slew_entry(const json& group, const std::string& quantity, const std::string& where) {
    const std::vector<double> slews = numbers_of(member(group, "index", where), "slews_ns", where + ".index");
    const double smallest = slews[least_position(slews)];

    const json* found = nullptr;
    for (const json& entry : array_of(member(group, "effort", where), quantity, where + ".effort")) {
        if (std::fabs(number(entry, "slew_ns", where) - smallest) > 1e-9 * smallest) continue;
        if (found) throw std::runtime_error(where + " has two " + quantity + " fits at " + si(smallest) + " ns");
        found = &entry;
    }
    if (!found) throw std::runtime_error(where + " has no " + quantity + " fit at " + si(smallest) + " ns");
    return *found;
}

inline const json& segment_between(const json& entry, double low, double high, const std::string& where) {
    if (!member(entry, "single_line", where).is_boolean() || entry.at("single_line").get<bool>())
        throw std::runtime_error(where + " fit is not per segment");
    for (const json& segment : array_of(entry, "segments", where)) {
        if (std::fabs(number(segment, "low_pf", where) - low) <= 1e-9 * low &&
            std::fabs(number(segment, "high_pf", where) - high) <= 1e-9 * high)
            return segment;
    }
    throw std::runtime_error(where + " has no segment from " + si(low) + " to " + si(high) + " pF");
}

struct FittedLoads {
    bool single_line = false;
    std::vector<std::size_t> positions;
    double g = 0;
    double p = 0;
};

// The loads the flow fitted at one slew: every index load for a single line,
// otherwise the two smallest, whose segment the fit must hold.
inline FittedLoads fitted_loads(const json& entry, const std::vector<double>& loads, const std::string& where) {
    const json& flag = member(entry, "single_line", where);
    if (!flag.is_boolean()) throw std::runtime_error(where + ".single_line is not true or false");
    if (loads.size() < 2) throw std::runtime_error(where + " has fewer than two loads");
    FittedLoads fitted;
    fitted.single_line = flag.get<bool>();
    if (fitted.single_line) {
        for (std::size_t j = 0; j < loads.size(); ++j) fitted.positions.push_back(j);
        fitted.g = number(entry, "g", where);
        fitted.p = number(entry, "p", where);
        return fitted;
    }

    const std::size_t low = least_position(loads);
    std::vector<double> rest = loads;
    rest[low] = std::numeric_limits<double>::infinity();
    const std::size_t high = least_position(rest);
    if (!(loads[high] > loads[low])) throw std::runtime_error(where + " has the load " + si(loads[low]) + " pF twice");
    const json& segment = segment_between(entry, loads[low], loads[high], where);
    fitted.positions = {low, high};
    fitted.g = number(segment, "g", where);
    fitted.p = number(segment, "p", where);
    return fitted;
}

struct EffortPlan {
    EffortCase item;
    bool input_rises = true;
    double slew_ns = 0;
    bool single_line = false;
    std::vector<double> loads_pf;
    std::vector<int> states;
    std::vector<Levels> sides;
    double flow_g = 0;
    double flow_p = 0;
};

// Each load is run in the slowest state that the model records for it.
inline EffortPlan plan_effort(const json& model, const EffortCase& item) {
    const CellBench& cell = cell_bench(item.cell);
    const std::string where = model_path(item.cell);
    require_cell(model, cell, where);
    const json& group = only_group(model, item.related, where);
    if (text_of(group, "output", where) != "Y")
        throw std::runtime_error(where + " " + item.related + " group does not drive Y");
    const std::string at = where + " " + item.related + " cell_" + item.edge;

    const json& index = member(group, "index", where);
    const std::vector<double> slews = numbers_of(index, "slews_ns", where + ".index");
    const std::vector<double> loads = numbers_of(index, "loads_pf", where + ".index");
    const std::size_t slew = least_position(slews);
    const FittedLoads fitted = fitted_loads(smallest_slew_entry(group, "cell_" + item.edge, where), loads, at);

    EffortPlan plan;
    plan.item = item;
    plan.slew_ns = slews[slew];
    plan.single_line = fitted.single_line;
    plan.flow_g = fitted.g;
    plan.flow_p = fitted.p;

    const json& slowest = member(member(group, "slowest_state", where), item.edge, where + ".slowest_state");
    if (!slowest.is_array() || slowest.size() != slews.size() || !slowest.at(slew).is_array() ||
        slowest.at(slew).size() != loads.size())
        throw std::runtime_error(where + ".slowest_state." + item.edge + " does not match the index");
    for (const std::size_t j : fitted.positions) {
        const json& state = slowest.at(slew).at(j);
        if (!state.is_number_integer())
            throw std::runtime_error(where + ".slowest_state." + item.edge + " holds something other than a state");
        const SideState side = group_state(cell, group, item.related, state.get<int>(), at);
        plan.loads_pf.push_back(loads[j]);
        plan.states.push_back(state.get<int>());
        plan.sides.push_back(side.levels);
        plan.input_rises = (item.edge == "fall") == side.negative;
    }
    return plan;
}

inline std::string effort_label(const EffortCase& item, std::size_t k) {
    return "effort_" + item.related + "_" + item.edge + "_" + std::to_string(k);
}

inline std::string effort_runs(const EffortPlan& plan) {
    std::string runs = "* " + plan.item.related + " cell_" + plan.item.edge + " at " + si(plan.slew_ns) + " ns\n";
    for (std::size_t k = 0; k < plan.loads_pf.size(); ++k)
        runs += edge_deck({effort_label(plan.item, k), plan.input_rises, plan.slew_ns * 1e-9 * ramp_per_slew,
                           plan.loads_pf[k] * 1e-12, side_setup(plan.sides[k]), "", net_of(plan.item.related)});
    return runs;
}

struct SecondEffort {
    double g = 0;
    double p = 0;
    std::vector<double> delays_s;
    std::vector<double> h;
};

// g is the least-squares slope of this bench's own delays, which through two
// loads is the segment itself, and p = D / tau - g h at the mean of the runs.
inline SecondEffort second_effort(const Values& values, const EffortPlan& plan, double tau_s, double input_f,
                                  const std::string& session) {
    if (!(tau_s > 0) || !std::isfinite(tau_s)) throw std::runtime_error("no tau from check 3");
    if (!(input_f > 0) || !std::isfinite(input_f))
        throw std::runtime_error("no " + plan.item.related + " input capacitance from check 2");
    if (plan.loads_pf.size() < 2)
        throw std::runtime_error(effort_figure(plan.item, "fit") + " has fewer than two loads");

    SecondEffort result;
    double mean_delay = 0;
    double mean_h = 0;
    for (std::size_t k = 0; k < plan.loads_pf.size(); ++k) {
        result.delays_s.push_back(delay_of(values, effort_label(plan.item, k), plan.item.edge == "rise", session));
        result.h.push_back(plan.loads_pf[k] * 1e-12 / input_f);
        mean_delay += result.delays_s.back() / static_cast<double>(plan.loads_pf.size());
        mean_h += result.h.back() / static_cast<double>(plan.loads_pf.size());
    }
    double spread = 0;
    double slope = 0;
    for (std::size_t k = 0; k < result.h.size(); ++k) {
        spread += (result.h[k] - mean_h) * (result.h[k] - mean_h);
        slope += (result.h[k] - mean_h) * (result.delays_s[k] - mean_delay);
    }
    if (!(spread > 0)) throw std::runtime_error(effort_figure(plan.item, "fit") + " has a single load");
    result.g = slope / spread / tau_s;
    result.p = mean_delay / tau_s - result.g * mean_h;
    return result;
}

inline std::string span_text(const EffortPlan& plan) {
    const auto [low, high] = std::minmax_element(plan.loads_pf.begin(), plan.loads_pf.end());
    char text[60];
    std::snprintf(text, sizeof text, " %s%.3g-%.3g fF", plan.single_line ? "line " : "", *low * 1e3, *high * 1e3);
    return text;
}

inline std::vector<Row> effort_rows(const EffortPlan& plan, const SecondEffort& second) {
    const std::string span = span_text(plan);
    Row p = intercept_row(plan.item.p_id, effort_figure(plan.item, "p") + span, plan.flow_p, second.p);
    Row g = relative_row(plan.item.g_id, effort_figure(plan.item, "g") + span, "", plan.flow_g, second.g, g_limit);

    std::string states;
    for (std::size_t k = 0; k < plan.states.size(); ++k)
        if (k == 0 || plan.states[k] != plan.states[k - 1])
            states += (states.empty() ? "" : ", ") + std::to_string(plan.states[k]) + " (" +
                      levels_text(plan.sides[k]) + ")";
    std::string delays;
    std::string ratios;
    for (std::size_t k = 0; k < second.delays_s.size(); ++k) {
        char text[40];
        std::snprintf(text, sizeof text, "%s%.4f", k == 0 ? "" : " ", second.delays_s[k] * 1e12);
        delays += text;
        std::snprintf(text, sizeof text, "%s%.4f", k == 0 ? "" : " ", second.h[k]);
        ratios += text;
    }
    p.notes.push_back(si(plan.slew_ns) + " ns, state " + states + ", D " + delays + " ps, h " + ratios);
    return {p, g};
}

// ----------------------------------------------------------------------------
// check 5 : factor effects on inv_1
// ----------------------------------------------------------------------------

struct FactorCase {
    std::string id;
    std::string figure;
    std::string edge;
    std::size_t factor;
    bool nfet;
};

inline const std::vector<FactorCase> factor_cases = {
    {"5a", "x1 effect on inv_1 fall delay", "fall", 0, true},
    {"5b", "x2 effect on inv_1 rise delay", "rise", 1, false},
};

inline std::string shift_setup(bool nfet, double shift) {
    const std::string device = nfet ? "@m.xdut.x0." + nfet_model : "@m.xdut.x1." + pfet_model;
    const std::string nominal = nfet ? "nom_n" : "nom_p";
    return "alter " + device + "[delvto] = " + nominal + " + " + si(shift) + "\n" +
           "let shift = " + device + "[delvto] - " + nominal + "\n";
}

// Each shift is read back from the device, and the nominal is restored after
// the pair so that later runs start from the kit values.
inline std::string factor_runs(const FactorCase& item, const json& group, const json& factors,
                               std::map<std::string, double>& intended) {
    const std::string where = model_path("inv_1");
    const json& entry = only_effect(group, item.edge, where);
    const double range = number(factors, "range", "reports/factor_table.json");
    const double vth_n = number(factors, "vth_n_volts", "reports/factor_table.json");
    const double vth_p = number(factors, "vth_p_volts", "reports/factor_table.json");
    const double ramp = number(entry, "slew_ns", where) * 1e-9 * ramp_per_slew;
    const double load = number(entry, "load_pf", where) * 1e-12;
    const double step = item.nfet ? range * vth_n : -range * std::fabs(vth_p);
    const bool input_rises = item.edge == "fall";

    std::string runs = "* factor " + std::to_string(item.factor + 1) + " on the " + item.edge + " delay\n";
    for (const auto& [level, sign] : {std::pair{"plus", 1.0}, std::pair{"minus", -1.0}}) {
        const std::string label = "factor_" + item.id + "_" + level;
        intended[label] = sign * step;
        runs += edge_deck({label, input_rises, ramp, load, shift_setup(item.nfet, sign * step), " shift=$&shift"});
    }
    return runs + shift_setup(item.nfet, 0.0) + "\n";
}

inline double reported_effect(const json& group, const FactorCase& item, const std::string& where) {
    const json& entry = only_effect(group, item.edge, where);
    const json& effects = array_of(entry, "effect_ps", where + " factor_effects");
    if (effects.size() != 4 || !effects.at(item.factor).is_number())
        throw std::runtime_error(where + " effect_ps is not four numbers");
    return effects.at(item.factor).get<double>();
}

// effect in ps, half the delay change from -1 to +1
inline double factor_effect(const Values& values, const FactorCase& item,
                            const std::map<std::string, double>& intended) {
    double delay[2];
    int index = 0;
    for (const std::string level : {"plus", "minus"}) {
        const std::string label = "factor_" + item.id + "_" + level;
        const double shift = value_of(values, label + ".shift", "inv_1");
        if (std::fabs(shift - intended.at(label)) > shift_tolerance_v)
            throw std::runtime_error(label + ": delvto moved by " + si(shift) + " V, not " +
                                     si(intended.at(label)) + " V");
        delay[index++] = delay_of(values, label, item.edge == "rise", "inv_1");
    }
    return 0.5 * (delay[0] - delay[1]) * 1e12;
}

// ----------------------------------------------------------------------------
// cell sessions of checks 2 to 5
// ----------------------------------------------------------------------------

// The runs of one cell's session, and the reason of every row that could not
// be planned.
struct CellPlan {
    std::string cell;
    std::string runs;
    std::map<std::string, SideState> pins;
    std::vector<EffortPlan> efforts;
    std::map<std::string, double> intended;
    std::map<std::string, std::string> refused;
};

inline CellPlan plan_cell(const Inputs& inputs, const std::string& cell) {
    CellPlan plan;
    plan.cell = cell;

    // input charges
    for (const PinCase& item : pin_cases) {
        if (item.cell != cell) continue;
        try {
            const SideState state = pin_state(inputs, item);
            plan.runs += charge_runs(item.pin, state);
            plan.pins[item.pin] = state;
        } catch (const std::exception& error) {
            plan.refused[item.id] = error.what();
        }
    }

    // tau and factor effects
    if (cell == "inv_1") {
        plan.runs += tau_runs();
        for (const FactorCase& item : factor_cases) {
            try {
                const json& group = only_group(model_of(inputs, cell), "A", model_path(cell));
                plan.runs += factor_runs(item, group, inputs.factors, plan.intended);
            } catch (const std::exception& error) {
                plan.refused[item.id] = error.what();
            }
        }
    }

    // logical effort
    for (const EffortCase& item : effort_cases) {
        if (item.cell != cell) continue;
        try {
            const EffortPlan effort = plan_effort(model_of(inputs, cell), item);
            plan.runs += effort_runs(effort);
            plan.efforts.push_back(effort);
        } catch (const std::exception& error) {
            plan.refused[item.p_id] = error.what();
        }
    }
    return plan;
}

// the values of a session, or the reason it gave none
struct Session {
    Values values;
    std::string failure;
};

inline Session run_cell(const Inputs& inputs, const CellPlan& plan) {
    Session session;
    try {
        const std::string name = plan.cell + ".sp";
        const std::string deck = fill(read_file(inputs.root + "/tests/second/" + name),
                                      {{"PDK_ROOT", inputs.kit}, {"RUNS", plan.runs}}, name);
        session.values = run_session(inputs.work, plan.cell, deck);
    } catch (const std::exception& error) {
        session.failure = error.what();
    }
    return session;
}

// A figure of one row, or the reason it has none.
struct Figure {
    double value = 0;
    std::string failure;
};

template <typename Compute>
Figure figure_of(Compute compute) {
    Figure figure;
    try {
        figure.value = compute();
    } catch (const std::exception& error) {
        figure.failure = error.what();
    }
    return figure;
}

inline std::vector<Row> cell_rows(const Inputs& inputs, const std::vector<CellPlan>& plans,
                                  const std::vector<Session>& sessions) {
    auto session_of = [&](const std::string& cell) -> std::pair<const CellPlan&, const Session&> {
        for (std::size_t k = 0; k < plans.size(); ++k)
            if (plans[k].cell == cell) return {plans[k], sessions.at(k)};
        throw std::logic_error("no session of " + cell);
    };
    auto values_of = [&](const std::string& cell) -> const Values& {
        const Session& session = session_of(cell).second;
        if (!session.failure.empty()) throw std::runtime_error(session.failure);
        return session.values;
    };
    std::vector<Row> rows;

    // check 2
    std::map<std::string, Figure> inputs_f;
    for (const PinCase& item : pin_cases) {
        const CellPlan& plan = session_of(item.cell).first;
        Figure& input = inputs_f[item.cell + " " + item.pin];
        const auto refused = plan.refused.find(item.id);
        if (refused != plan.refused.end()) {
            input.failure = refused->second;
            rows.push_back(failed_row(item.id, pin_figure(item), input.failure));
            continue;
        }
        input = figure_of(
            [&] { return input_capacitance(values_of(item.cell), item.pin, plan.pins.at(item.pin), item.cell); });
        if (!input.failure.empty()) {
            rows.push_back(failed_row(item.id, pin_figure(item), input.failure));
            continue;
        }
        try {
            const double flow = mean_pin(model_of(inputs, item.cell), item.pin, model_path(item.cell));
            rows.push_back(
                relative_row(item.id, pin_figure(item), "fF", flow * 1e15, input.value * 1e15, figure_limit));
        } catch (const std::exception& error) {
            rows.push_back(failed_row(item.id, pin_figure(item), error.what()));
        }
    }

    // check 3
    const Figure& inverter_f = inputs_f.at("inv_1 A");
    const Figure tau = figure_of([&] {
        if (!inverter_f.failure.empty()) throw std::runtime_error("no inv_1 input capacitance: " + inverter_f.failure);
        return tau_of(values_of("inv_1"), inverter_f.value);
    });
    if (!tau.failure.empty()) {
        rows.push_back(failed_row("3", "tau", tau.failure));
    } else {
        try {
            const double flow = number(model_of(inputs, "inv_1"), "tau_s", model_path("inv_1"));
            rows.push_back(relative_row("3", "tau", "ps", flow * 1e12, tau.value * 1e12, tau_limit));
        } catch (const std::exception& error) {
            rows.push_back(failed_row("3", "tau", error.what()));
        }
    }

    // checks 4 and 7
    for (const EffortCase& item : effort_cases) {
        const CellPlan& plan = session_of(item.cell).first;
        const auto refused = plan.refused.find(item.p_id);
        const auto found = std::find_if(plan.efforts.begin(), plan.efforts.end(),
                                        [&](const EffortPlan& effort) { return effort.item.p_id == item.p_id; });
        try {
            if (refused != plan.refused.end()) throw std::runtime_error(refused->second);
            if (found == plan.efforts.end()) throw std::logic_error("no plan of " + item.p_id);
            if (!tau.failure.empty()) throw std::runtime_error("no tau from check 3: " + tau.failure);
            const Figure& input = inputs_f.at(item.cell + " " + item.related);
            if (!input.failure.empty())
                throw std::runtime_error("no " + item.related + " input capacitance from check 2: " + input.failure);
            const SecondEffort second = second_effort(values_of(item.cell), *found, tau.value, input.value, item.cell);
            for (const Row& row : effort_rows(*found, second)) rows.push_back(row);
        } catch (const std::exception& error) {
            rows.push_back(failed_row(item.p_id, effort_figure(item, "p"), error.what()));
            rows.push_back(failed_row(item.g_id, effort_figure(item, "g"), error.what()));
        }
    }

    // check 5
    const CellPlan& inverter = session_of("inv_1").first;
    for (const FactorCase& item : factor_cases) {
        try {
            const auto refused = inverter.refused.find(item.id);
            if (refused != inverter.refused.end()) throw std::runtime_error(refused->second);
            const json& group = only_group(model_of(inputs, "inv_1"), "A", model_path("inv_1"));
            const double flow = reported_effect(group, item, model_path("inv_1"));
            const double second = factor_effect(values_of("inv_1"), item, inverter.intended);
            rows.push_back(effect_row(item.id, item.figure, flow, second));
        } catch (const std::exception& error) {
            rows.push_back(failed_row(item.id, item.figure, error.what()));
        }
    }
    return rows;
}

// ----------------------------------------------------------------------------
// check 6 : slow 3-sigma point of inv_1
// ----------------------------------------------------------------------------

using Coded = std::array<double, 4>;

inline constexpr double node_tolerance  = 1e-9;
inline constexpr double print_tolerance = 1e-7;

struct Entry {
    std::size_t slew = 0;
    std::size_t load = 0;
    double slew_ns = 0;
    double load_pf = 0;
};

inline bool on_axis(const std::vector<double>& axis, double value) {
    for (double point : axis)
        if (std::fabs(point - value) <= node_tolerance * std::fabs(value)) return true;
    return false;
}

// The entry of the written index that is also a sub-grid node, nearest the
// middle of the index counted in index positions, the first on a tie.
inline Entry middle_node(const json& index, const json& sub_grid, const std::string& where) {
    const std::vector<double> slews = numbers_of(index, "slews_ns", where + ".index");
    const std::vector<double> loads = numbers_of(index, "loads_pf", where + ".index");
    const std::vector<double> node_slews = numbers_of(sub_grid, "slews_ns", where + ".sub_grid");
    const std::vector<double> node_loads = numbers_of(sub_grid, "loads_pf", where + ".sub_grid");
    const double middle_slew = 0.5 * static_cast<double>(slews.size() - 1);
    const double middle_load = 0.5 * static_cast<double>(loads.size() - 1);

    Entry best;
    double nearest = -1;
    for (std::size_t i = 0; i < slews.size(); ++i) {
        if (!on_axis(node_slews, slews[i])) continue;
        for (std::size_t j = 0; j < loads.size(); ++j) {
            if (!on_axis(node_loads, loads[j])) continue;
            const double distance = std::pow(static_cast<double>(i) - middle_slew, 2) +
                                    std::pow(static_cast<double>(j) - middle_load, 2);
            if (nearest >= 0 && distance >= nearest) continue;
            nearest = distance;
            best = {i, j, slews[i], loads[j]};
        }
    }
    if (nearest < 0) throw std::runtime_error(where + " has no index entry on the sub-grid");
    return best;
}

// A term name is "1" or a product of factors "xk" or "xk^2", k from 1 to 4.
inline double term_value(const std::string& name, const Coded& x, const std::string& where) {
    if (name == "1") return 1.0;
    double value = 1.0;
    std::size_t start = 0;
    while (true) {
        const std::size_t star = name.find('*', start);
        const std::string factor = name.substr(start, star == std::string::npos ? std::string::npos : star - start);
        const bool squared = factor.size() == 4 && factor.compare(2, 2, "^2") == 0;
        if ((factor.size() != 2 && !squared) || factor[0] != 'x' || factor[1] < '1' || factor[1] > '4')
            throw std::runtime_error(where + " has an unknown term \"" + name + "\"");
        const double coded = x[static_cast<std::size_t>(factor[1] - '1')];
        value *= squared ? coded * coded : coded;
        if (star == std::string::npos) return value;
        start = star + 1;
    }
}

struct Surface {
    std::vector<std::string> names;
    std::vector<double> coefficients;
};

inline Surface surface_of(const json& node, const std::string& where) {
    Surface surface;
    surface.coefficients = numbers_of(node, "coefficients", where);
    for (const json& name : array_of(node, "term_names", where)) {
        if (!name.is_string()) throw std::runtime_error(where + ".term_names holds something other than text");
        surface.names.push_back(name.get<std::string>());
    }
    if (surface.names.size() != surface.coefficients.size())
        throw std::runtime_error(where + " has " + std::to_string(surface.coefficients.size()) +
                                 " coefficients for " + std::to_string(surface.names.size()) + " terms");
    for (std::size_t k = 0; k < surface.names.size(); ++k) {
        term_value(surface.names[k], Coded{}, where);
        if (std::count(surface.names.begin(), surface.names.end(), surface.names[k]) != 1)
            throw std::runtime_error(where + " has the term " + surface.names[k] + " twice");
    }
    for (const std::string name : {"1", "x1", "x2", "x3", "x4"})
        if (std::find(surface.names.begin(), surface.names.end(), name) == surface.names.end())
            throw std::runtime_error(where + " has no term " + name);
    return surface;
}

// coefficients of x1 to x4, the gradient at x = 0
inline Coded linear_part(const Surface& surface) {
    Coded gradient{};
    for (std::size_t k = 0; k < 4; ++k) {
        const std::string name = "x" + std::to_string(k + 1);
        const auto found = std::find(surface.names.begin(), surface.names.end(), name);
        gradient[k] = surface.coefficients[static_cast<std::size_t>(found - surface.names.begin())];
    }
    return gradient;
}

// S(x) - S(0) with every term
inline double change_at(const Surface& surface, const Coded& x, const std::string& where) {
    double change = 0;
    for (std::size_t k = 0; k < surface.names.size(); ++k)
        if (surface.names[k] != "1") change += surface.coefficients[k] * term_value(surface.names[k], x, where);
    return change;
}

struct SlowPoint {
    Coded gradient_ps{};
    double three_sigma_ps = 0;
    Coded point{};
    double linear_ps = 0;
    double shift_ps = 0;
    double curvature_ps = 0;
};

// slow point of one table at a sub-grid node, from the surfaces of that node
inline SlowPoint slow_point_at(const json& surrogate, double slew_ns, double load_pf, const std::string& where) {
    const json& sub_grid = member(surrogate, "sub_grid", where);
    const std::vector<double> node_loads = numbers_of(sub_grid, "loads_pf", where + ".sub_grid");
    const std::size_t load = axis_position(node_loads, load_pf, node_tolerance, where + ".sub_grid.loads_pf");

    const json* slew = nullptr;
    for (const json& entry : array_of(surrogate, "slews", where)) {
        if (std::fabs(number(entry, "slew_ns", where + ".slews") - slew_ns) > node_tolerance * slew_ns) continue;
        if (slew) throw std::runtime_error(where + " has two sub-grid slews at " + si(slew_ns) + " ns");
        slew = &entry;
    }
    if (!slew) throw std::runtime_error(where + " has no sub-grid slew at " + si(slew_ns) + " ns");
    const std::string at = where + " at " + si(slew_ns) + " ns";
    const json& single = member(*slew, "single_line", at);
    if (!single.is_boolean()) throw std::runtime_error(at + ".single_line is not true or false");

    std::function<double(const Coded&)> change;
    SlowPoint result;
    if (single.get<bool>()) {
        // D = tau (g h + p) in ps
        const double tau_ps = number(surrogate, "tau_ps", where);
        const double input_pf = number(surrogate, "input_pf", where);
        if (tau_ps <= 0 || input_pf <= 0) throw std::runtime_error(where + " has a tau or input pF not positive");
        const double h = load_pf / input_pf;
        const Surface g = surface_of(member(*slew, "g", at), at + ".g");
        const Surface p = surface_of(member(*slew, "p", at), at + ".p");
        const Coded g_linear = linear_part(g);
        const Coded p_linear = linear_part(p);
        for (std::size_t k = 0; k < 4; ++k) result.gradient_ps[k] = tau_ps * (g_linear[k] * h + p_linear[k]);
        change = [=](const Coded& x) { return tau_ps * (change_at(g, x, at + ".g") * h + change_at(p, x, at + ".p")); };
    } else {
        const json& ends = array_of(*slew, "ends_ps", at);
        if (ends.size() != node_loads.size())
            throw std::runtime_error(at + " has " + std::to_string(ends.size()) + " ends for " +
                                     std::to_string(node_loads.size()) + " sub-grid loads");
        const std::string at_end = at + ".ends_ps[" + std::to_string(load) + "]";
        const Surface end = surface_of(ends.at(load), at_end);
        result.gradient_ps = linear_part(end);
        change = [=](const Coded& x) { return change_at(end, x, at_end); };
    }

    double squares = 0;
    for (double component : result.gradient_ps) squares += component * component;
    result.three_sigma_ps = std::sqrt(squares);
    if (!(result.three_sigma_ps > 0) || !std::isfinite(result.three_sigma_ps))
        throw std::runtime_error(at + ": the gradient is zero or not finite, so there is no slow point");
    for (std::size_t k = 0; k < 4; ++k) {
        result.point[k] = result.gradient_ps[k] / result.three_sigma_ps;
        result.linear_ps += result.gradient_ps[k] * result.point[k];
    }
    result.shift_ps = change(result.point);
    result.curvature_ps = result.shift_ps - result.linear_ps;
    return result;
}

inline std::string coded_text(const Coded& x) {
    char text[80];
    std::snprintf(text, sizeof text, "(%.6f, %.6f, %.6f, %.6f)", x[0], x[1], x[2], x[3]);
    return text;
}

// the component furthest from the flow's, the first on a tie
inline Row point_row(const std::string& id, const std::string& figure, const Coded& flow, const Coded& second) {
    std::size_t worst = 0;
    bool finite = true;
    for (std::size_t k = 0; k < 4; ++k) {
        finite = finite && std::isfinite(flow[k]) && std::isfinite(second[k]);
        if (std::fabs(second[k] - flow[k]) > std::fabs(second[worst] - flow[worst])) worst = k;
    }
    Row row = figure_row(id, figure, "", flow[worst], second[worst]);
    char text[40];
    std::snprintf(text, sizeof text, "%+.1e x%zu", second[worst] - flow[worst], worst + 1);
    row.difference = text;
    std::snprintf(text, sizeof text, "%.1e", point_limit);
    row.limit = text;
    row.pass = finite && std::fabs(second[worst] - flow[worst]) <= point_limit;
    row.notes.push_back("x* flow   " + coded_text(flow));
    row.notes.push_back("x* second " + coded_text(second));
    return row;
}

// The limit is the smaller of 0.01 ps and 1 % of the second figure.
inline Row slow_shift_row(const std::string& id, const std::string& figure, double flow_ps, double second_ps) {
    return absolute_row(id, figure, "ps", flow_ps, second_ps,
                        std::min(slow_limit_ps, slow_limit_share * std::fabs(second_ps)));
}

inline Coded flow_point(const json& table, std::size_t slew, std::size_t load, const std::string& where) {
    const json& rows = array_of(table, "points", where);
    if (slew >= rows.size() || !rows.at(slew).is_array() || load >= rows.at(slew).size())
        throw std::runtime_error(where + ".points has no entry [" + std::to_string(slew) + "][" +
                                 std::to_string(load) + "]");
    const json& point = rows.at(slew).at(load);
    if (!point.is_array() || point.size() != 4) throw std::runtime_error(where + " point is not four numbers");
    Coded x{};
    for (std::size_t k = 0; k < 4; ++k) {
        if (!point.at(k).is_number() || !std::isfinite(point.at(k).get<double>()))
            throw std::runtime_error(where + " point is not four numbers");
        x[k] = point.at(k).get<double>();
    }
    return x;
}

inline int flow_state(const json& table, std::size_t slew, std::size_t load, const std::string& where) {
    const json& rows = array_of(table, "states", where);
    if (slew >= rows.size() || !rows.at(slew).is_array() || load >= rows.at(slew).size() ||
        !rows.at(slew).at(load).is_number_integer())
        throw std::runtime_error(where + ".states has no entry [" + std::to_string(slew) + "][" +
                                 std::to_string(load) + "]");
    return rows.at(slew).at(load).get<int>();
}

inline const json& points_group(const json& points, const std::string& related, const std::string& output,
                                const std::string& where) {
    const json& group = only_group(points, related, where);
    if (text_of(group, "output", where) != output)
        throw std::runtime_error(where + " group from " + related + " does not drive " + output);
    return group;
}

struct SlowCase {
    std::string point_id;
    std::string shift_id;
    std::string table;
};

inline const std::vector<SlowCase> slow_cases = {
    {"6a", "6c", "cell_fall"},
    {"6b", "6d", "rise_transition"},
};

inline std::vector<Row> slow_point_rows(const json& model, const json& points, const std::string& slow_liberty,
                                        const std::string& typical_liberty, const std::string& cell) {
    const std::string where = "build/model/" + cell + ".json";
    const std::string points_where = "build/cells/slow3s/" + cell + ".points.json";
    const std::string slow_where = "build/cells/slow3s/" + cell + ".lib";
    const std::string typical_where = "build/cells/tt/" + cell + ".lib";

    const json& group = only_group(model, "A", where);
    if (text_of(group, "output", where) != "Y") throw std::runtime_error(where + " A group does not drive Y");
    const Entry entry = middle_node(member(group, "index", where), member(group, "sub_grid", where), where);
    const int state = design_state(group, where);

    const json& flow_group = points_group(points, "A", "Y", points_where);
    const json& flow_index = member(flow_group, "index", points_where);
    const std::size_t point_slew = axis_position(numbers_of(flow_index, "slews_ns", points_where + ".index"),
                                                 entry.slew_ns, node_tolerance, points_where + " slews");
    const std::size_t point_load = axis_position(numbers_of(flow_index, "loads_pf", points_where + ".index"),
                                                 entry.load_pf, node_tolerance, points_where + " loads");
    const LibertyGroup slow_library = parse_liberty(slow_liberty, slow_where);
    const LibertyGroup typical_library = parse_liberty(typical_liberty, typical_where);

    char place[120];
    std::snprintf(place, sizeof place, "entry [%zu][%zu] of the index, %.10g ns and %.10g pF", entry.slew, entry.load,
                  entry.slew_ns, entry.load_pf);
    std::vector<Row> rows;
    for (const SlowCase& item : slow_cases) {
        const std::string point_figure = "inv_1 " + item.table + " x*";
        const std::string shift_figure = "inv_1 " + item.table + " slow3s - tt";
        try {
            const std::string at = where + " " + item.table;
            const SlowPoint second =
                slow_point_at(member(member(group, "surrogate", where), item.table, where + ".surrogate"),
                              entry.slew_ns, entry.load_pf, at);

            const std::string flow_where = points_where + " " + item.table;
            const json& flow_table = member(member(flow_group, "tables", points_where), item.table, points_where);
            const Coded flow = flow_point(flow_table, point_slew, point_load, flow_where);
            const int flow_state_index = flow_state(flow_table, point_slew, point_load, flow_where);
            if (flow_state_index != state)
                throw std::runtime_error(flow_where + " names state " + std::to_string(flow_state_index) +
                                         ", the surrogate is of state " + std::to_string(state));

            double shift_ns = 0;
            for (const auto& [library, sign, file] : {std::tuple{&slow_library, 1.0, slow_where},
                                                      std::tuple{&typical_library, -1.0, typical_where}}) {
                const LibertyTable table = liberty_table(*library, cell, "Y", "A", item.table, file);
                const std::size_t i = axis_position(table.index_1, entry.slew_ns, print_tolerance, file + " index_1");
                const std::size_t j = axis_position(table.index_2, entry.load_pf, print_tolerance, file + " index_2");
                shift_ns += sign * table.values[i][j];
            }

            Row point = point_row(item.point_id, point_figure, flow, second.point);
            point.notes.insert(point.notes.begin(), place);
            char text[160];
            std::snprintf(text, sizeof text, "gradient (%.4f, %.4f, %.4f, %.4f) ps, 3 sigma %.4f ps",
                          second.gradient_ps[0], second.gradient_ps[1], second.gradient_ps[2], second.gradient_ps[3],
                          second.three_sigma_ps);
            point.notes.push_back(text);
            rows.push_back(point);

            Row shift = slow_shift_row(item.shift_id, shift_figure, shift_ns * 1e3, second.shift_ps);
            std::snprintf(text, sizeof text, "linear part %.4f ps, curvature part %+.4f ps", second.linear_ps,
                          second.curvature_ps);
            shift.notes.push_back(text);
            rows.push_back(shift);
        } catch (const std::exception& error) {
            rows.push_back(failed_row(item.point_id, point_figure, error.what()));
            rows.push_back(failed_row(item.shift_id, shift_figure, error.what()));
        }
    }
    return rows;
}

// A points file must come from the model file that check 6 reads, or the
// two would be compared across a rebuild of the model.
inline void require_points_of_model(const json& points, const std::string& model_sha256, const std::string& where) {
    const std::string recorded = text_of(points, "model_sha256", where);
    if (model_sha256.size() != 64 || model_sha256.find_first_not_of("0123456789abcdef") != std::string::npos)
        throw std::runtime_error("no SHA-256 of the model file to compare with " + where);
    if (recorded != model_sha256)
        throw std::runtime_error(where + " was made from model sha256 " + recorded + ", the model file is " +
                                 model_sha256);
}

inline std::vector<Row> check_slow_point(const Inputs& inputs) {
    require_points_of_model(inputs.inverter_points, inputs.inverter_model_sha256,
                            "build/cells/slow3s/sky130_fd_sc_hd__inv_1.points.json");
    return slow_point_rows(model_of(inputs, "inv_1"), inputs.inverter_points, inputs.inverter_slow_liberty,
                           inputs.inverter_typical_liberty, "sky130_fd_sc_hd__inv_1");
}

// ----------------------------------------------------------------------------
// check 8 : path delay of the mapped design
// ----------------------------------------------------------------------------

// One stage of the reported path, from the input pin row and the output pin
// row of one instance.
struct PathStage {
    std::string instance;
    std::string cell;
    std::string input;
    std::string output;
    bool input_rises = false;
    bool output_rises = false;
    double slew_ns = 0;
    double load_pf = 0;
    double delay_ns = 0;
};

struct ReportedPath {
    std::string startpoint;
    std::string endpoint;
    std::vector<PathStage> stages;
    double arrival_ns = 0;
};

struct PathRow {
    std::string description;
    bool rises = false;
    std::map<std::string, double> fields;
};

inline std::string lower_text(std::string text) {
    for (char& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

// words of a line with the column just past each
inline std::vector<std::pair<std::string, std::size_t>> words_with_ends(const std::string& line) {
    std::vector<std::pair<std::string, std::size_t>> words;
    std::size_t at = 0;
    while (true) {
        const std::size_t start = line.find_first_not_of(" \t", at);
        if (start == std::string::npos) return words;
        at = line.find_first_of(" \t", start);
        if (at == std::string::npos) at = line.size();
        words.emplace_back(line.substr(start, at - start), at);
    }
}

// A number belongs to the header word whose last column it ends on, so a
// blank field never shifts the others.
inline PathRow path_row(const std::string& line, const std::map<std::size_t, std::string>& columns,
                        const std::string& where) {
    const auto words = words_with_ends(line);
    std::size_t edge = 0;
    while (edge < words.size() && words[edge].first != "^" && words[edge].first != "v") ++edge;
    if (edge == words.size()) throw std::runtime_error(where + ": no edge in \"" + line + "\"");

    PathRow row;
    for (std::size_t k = 0; k < edge; ++k) {
        const auto column = columns.find(words[k].second);
        if (column == columns.end() || row.fields.count(column->second))
            throw std::runtime_error(where + ": \"" + words[k].first + "\" stands under no field in \"" + line + "\"");
        row.fields[column->second] = parse_number(words[k].first, where + " " + column->second);
    }
    row.rises = words[edge].first == "^";
    const std::size_t start = line.find_first_not_of(" \t", words[edge].second);
    if (start == std::string::npos) throw std::runtime_error(where + ": no description in \"" + line + "\"");
    row.description = line.substr(start);
    for (const std::string field : {"Delay", "Time"})
        if (!row.fields.count(field)) throw std::runtime_error(where + ": no " + field + " in \"" + line + "\"");
    return row;
}

inline double row_field(const PathRow& row, const std::string& field, const std::string& where) {
    const auto found = row.fields.find(field);
    if (found == row.fields.end())
        throw std::runtime_error(where + ": no " + field + " on the row of " + row.description);
    return found->second;
}

// instance, pin and cell of "inst/PIN (cell)", empty for anything else
inline std::tuple<std::string, std::string, std::string> cell_pin(const std::string& description) {
    const std::size_t open = description.rfind(" (");
    if (open == std::string::npos || description.back() != ')') return {};
    const std::string cell = description.substr(open + 2, description.size() - open - 3);
    const std::string name = description.substr(0, open);
    const std::size_t slash = name.rfind('/');
    if (cell.empty() || cell.find(' ') != std::string::npos || slash == std::string::npos || slash == 0 ||
        slash + 1 == name.size())
        return {};
    return {name.substr(0, slash), name.substr(slash + 1), cell};
}

// The longest path of report_checks with the fields slew, cap and
// input_pins. Every row other than a cell's output must have no delay,
// because the design is timed without parasitics.
inline ReportedPath read_sta_path(const std::string& log, const std::string& where) {
    std::vector<std::string> lines;
    std::istringstream stream(log);
    for (std::string line; std::getline(stream, line);) {
        while (!line.empty() && std::isspace(static_cast<unsigned char>(line.back()))) line.pop_back();
        lines.push_back(line);
    }

    // whole log
    ReportedPath path;
    int starts = 0;
    int ends = 0;
    bool finished = false;
    for (const std::string& line : lines) {
        const std::string folded = lower_text(line);
        if (folded.find("warning") != std::string::npos || folded.find("error") != std::string::npos)
            throw std::runtime_error(where + ": OpenSTA reports \"" + line + "\"");
        if (line.rfind("Startpoint: ", 0) == 0) {
            path.startpoint = line.substr(12, line.find(" (") - 12);
            ++starts;
        }
        if (line.rfind("Endpoint: ", 0) == 0) {
            path.endpoint = line.substr(10, line.find(" (") - 10);
            ++ends;
        }
        if (line == "approxeffort timing end") finished = true;
    }
    if (!finished) throw std::runtime_error(where + " has no end marker, so OpenSTA did not finish");
    if (starts != 1 || ends != 1)
        throw std::runtime_error(where + " has " + std::to_string(starts) + " startpoints and " +
                                 std::to_string(ends) + " endpoints, not one path");

    // header and its columns
    std::size_t header = lines.size();
    for (std::size_t k = 0; k < lines.size(); ++k) {
        std::vector<std::string> words;
        for (const auto& word : words_with_ends(lines[k])) words.push_back(word.first);
        if (words != std::vector<std::string>{"Cap", "Slew", "Delay", "Time", "Description"}) continue;
        if (header != lines.size()) throw std::runtime_error(where + " has two path headers");
        header = k;
    }
    if (header == lines.size())
        throw std::runtime_error(where + " has no header \"Cap Slew Delay Time Description\"");
    auto is_rule = [](const std::string& line) {
        return !line.empty() && line.find_first_not_of('-') == std::string::npos;
    };
    std::map<std::size_t, std::string> columns;
    for (const auto& [word, end] : words_with_ends(lines[header]))
        if (word != "Description") columns[end] = word;
    if (header + 1 >= lines.size() || !is_rule(lines[header + 1]))
        throw std::runtime_error(where + ": no rule under the path header");

    // rows up to the arrival
    std::vector<PathRow> rows;
    std::size_t k = header + 2;
    for (; k < lines.size() && !is_rule(lines[k]); ++k) {
        const auto words = words_with_ends(lines[k]);
        if (words.size() == 4 && words[1].first == "data" && words[2].first == "arrival" &&
            words[3].first == "time") {
            path.arrival_ns = parse_number(words[0].first, where + " arrival time");
            break;
        }
        rows.push_back(path_row(lines[k], columns, where));
    }
    if (k == lines.size() || is_rule(lines[k])) throw std::runtime_error(where + " has no data arrival time");
    if (!(path.arrival_ns > 0)) throw std::runtime_error(where + ": the arrival time is not positive");

    // stages, one input and one output row per cell
    for (std::size_t r = 0; r < rows.size(); ++r) {
        const PathRow& row = rows[r];
        const auto [instance, pin, cell] = cell_pin(row.description);
        if (instance.empty()) {
            const std::string& text = row.description;
            const bool port = text == "input external delay" ||
                              (text.size() > 5 && text.compare(text.size() - 5, 5, " (in)") == 0) ||
                              (text.size() > 6 && text.compare(text.size() - 6, 6, " (out)") == 0);
            if (!port) throw std::runtime_error(where + ": unread path row \"" + text + "\"");
            if (row_field(row, "Delay", where) != 0)
                throw std::runtime_error(where + ": " + text + " adds a delay, which the second computation lacks");
            continue;
        }
        // OpenSTA prints no load on an input pin row.
        if (row.fields.count("Cap"))
            throw std::runtime_error(where + " names no input pin of " + instance +
                                     " (report_checks needs the field input_pins)");
        if (r + 1 == rows.size() || std::get<0>(cell_pin(rows[r + 1].description)) != instance)
            throw std::runtime_error(where + ": " + row.description + " is not followed by an output of " + instance);
        const PathRow& out = rows[r + 1];
        const auto [out_instance, out_pin, out_cell] = cell_pin(out.description);
        if (out_cell != cell || out_pin == pin)
            throw std::runtime_error(where + ": the rows of " + instance + " do not form one arc");
        if (row_field(row, "Delay", where) != 0)
            throw std::runtime_error(where + ": " + row.description +
                                     " adds a wire delay, which the second computation lacks");
        PathStage stage;
        stage.instance = instance;
        stage.cell = cell;
        stage.input = pin;
        stage.output = out_pin;
        stage.input_rises = row.rises;
        stage.output_rises = out.rises;
        stage.slew_ns = row_field(row, "Slew", where);
        stage.load_pf = row_field(out, "Cap", where);
        stage.delay_ns = row_field(out, "Delay", where);
        path.stages.push_back(stage);
        ++r;
    }
    if (path.stages.empty()) throw std::runtime_error(where + ": the path holds no cell");
    return path;
}

// the library's units must be those the log is printed in
inline void require_path_units(const LibertyGroup& library, const std::string& where) {
    const std::string time = liberty_simple(library, "time_unit", where);
    if (time != "1ns") throw std::runtime_error(where + " has the time unit " + time + ", not 1ns");
    const std::vector<std::string>& load = liberty_complex(library, "capacitive_load_unit", where);
    if (load.size() != 2 || load[0] != "1" || lower_text(load[1]) != "pf")
        throw std::runtime_error(where + " has a capacitive load unit other than 1 pF");
}

// Position of the interval used for value and the fraction along it. Past
// either end the outer interval is extended, as OpenSTA extrapolates.
inline std::pair<std::size_t, double> axis_interval(const std::vector<double>& axis, double value,
                                                    const std::string& where) {
    if (axis.size() < 2) throw std::runtime_error(where + " has fewer than two points");
    for (std::size_t k = 1; k < axis.size(); ++k)
        if (!(axis[k] > axis[k - 1])) throw std::runtime_error(where + " does not ascend");
    std::size_t low = 0;
    while (low + 2 < axis.size() && value > axis[low + 1]) ++low;
    return {low, (value - axis[low]) / (axis[low + 1] - axis[low])};
}

inline double bilinear(const LibertyTable& table, double first, double second, const std::string& where) {
    const auto [i, u] = axis_interval(table.index_1, first, where + " index_1");
    const auto [j, v] = axis_interval(table.index_2, second, where + " index_2");
    const auto& values = table.values;
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
           u * v * values[i + 1][j + 1];
}

// A delay table with the axis order of its template.
struct DelayTable {
    LibertyTable table;
    bool load_first = false;
};

inline DelayTable delay_table(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                              const std::string& related, const std::string& name, const std::string& where) {
    DelayTable delay;
    delay.table = liberty_table(library, cell, pin, related, name, where);
    const std::string at = where + " cell " + cell + " " + related + " to " + pin + " " + name;
    if (delay.table.template_name.empty()) throw std::runtime_error(at + " names no template");
    const LibertyGroup& shape = liberty_child(library, "lu_table_template", delay.table.template_name, where);
    const std::string at_shape = where + " template " + delay.table.template_name;
    const std::string first = liberty_simple(shape, "variable_1", at_shape);
    const std::string second = liberty_simple(shape, "variable_2", at_shape);
    if (first == "input_net_transition" && second == "total_output_net_capacitance")
        delay.load_first = false;
    else if (first == "total_output_net_capacitance" && second == "input_net_transition")
        delay.load_first = true;
    else
        throw std::runtime_error(at_shape + " has the variables " + first + " and " + second);
    return delay;
}

inline double delay_at(const DelayTable& delay, double slew_ns, double load_pf, const std::string& where) {
    return delay.load_first ? bilinear(delay.table, load_pf, slew_ns, where)
                            : bilinear(delay.table, slew_ns, load_pf, where);
}

// Points of an axis from value - half to value + half: the two ends and
// every index point between them.
inline std::vector<double> box_points(const std::vector<double>& axis, double value, double half) {
    std::vector<double> points = {value - half, value + half};
    for (double point : axis)
        if (point > value - half && point < value + half) points.push_back(point);
    return points;
}

struct StageDelay {
    std::string table;
    double delay_ns = 0;
    double spread_ns = 0;
};

// The delay at the printed slew and load, and its largest change over the
// slew and load that print the same. The table is bilinear between index
// points, so that change is found at the corners of the pieces of the box.
inline StageDelay stage_delay(const LibertyGroup& library, const PathStage& stage, const std::string& where) {
    const std::string arc = stage.cell + " " + stage.input + " to " + stage.output;
    const LibertyGroup& timing = liberty_timing(library, stage.cell, stage.output, stage.input, where);
    const std::string sense = liberty_simple(timing, "timing_sense", where + " " + arc);
    const bool follows = stage.input_rises == stage.output_rises;
    if ((sense == "negative_unate" && follows) || (sense == "positive_unate" && !follows))
        throw std::runtime_error(where + " " + arc + " is " + sense + ", the log has the input " +
                                 (stage.input_rises ? "rise" : "fall") + " and the output " +
                                 (stage.output_rises ? "rise" : "fall"));

    StageDelay result;
    result.table = stage.output_rises ? "cell_rise" : "cell_fall";
    const DelayTable delay = delay_table(library, stage.cell, stage.output, stage.input, result.table, where);
    const std::string at = where + " " + arc + " " + result.table;
    result.delay_ns = delay_at(delay, stage.slew_ns, stage.load_pf, at);

    const std::vector<double>& slew_axis = delay.load_first ? delay.table.index_2 : delay.table.index_1;
    const std::vector<double>& load_axis = delay.load_first ? delay.table.index_1 : delay.table.index_2;
    for (double slew : box_points(slew_axis, stage.slew_ns, path_print_ns))
        for (double load : box_points(load_axis, stage.load_pf, path_print_pf))
            result.spread_ns =
                std::max(result.spread_ns, std::fabs(delay_at(delay, slew, load, at) - result.delay_ns));
    return result;
}

inline std::string stage_id(std::size_t k) {
    std::string letters;
    for (std::size_t rest = k + 1; rest > 0; rest = (rest - 1) / 26)
        letters.insert(letters.begin(), static_cast<char>('a' + (rest - 1) % 26));
    return "8" + letters;
}

inline std::string short_cell(const std::string& cell) {
    const std::size_t prefix = cell.rfind("__");
    return prefix == std::string::npos ? cell : cell.substr(prefix + 2);
}

// Each stage is within the printing of its delay plus the spread of its
// lookup, and the sum within the printing of the arrival plus every spread.
inline std::vector<Row> path_rows(const ReportedPath& path, const LibertyGroup& library, const std::string& where) {
    std::vector<Row> rows;
    const std::string figure = "tt path " + path.startpoint + " to " + path.endpoint;
    double second_ns = 0;
    double spread_ns = 0;
    std::string missing;
    for (std::size_t k = 0; k < path.stages.size(); ++k) {
        const PathStage& stage = path.stages[k];
        const std::string stage_figure = stage.instance + " " + short_cell(stage.cell) + " " + stage.input + " " +
                                         (stage.output_rises ? "rise" : "fall");
        try {
            const StageDelay second = stage_delay(library, stage, where);
            Row row = absolute_row(stage_id(k), stage_figure, "ps", stage.delay_ns * 1e3, second.delay_ns * 1e3,
                                   (path_print_ns + second.spread_ns) * 1e3);
            char note[160];
            std::snprintf(note, sizeof note, "%s at %.4f ns and %.4f pF, input %s, spread %.4f ps",
                          second.table.c_str(), stage.slew_ns, stage.load_pf, stage.input_rises ? "rise" : "fall",
                          second.spread_ns * 1e3);
            row.notes.push_back(note);
            rows.push_back(row);
            second_ns += second.delay_ns;
            spread_ns += second.spread_ns;
        } catch (const std::exception& error) {
            rows.push_back(failed_row(stage_id(k), stage_figure, error.what()));
            if (missing.empty()) missing = stage_id(k) + ": " + error.what();
        }
    }

    if (!missing.empty()) {
        rows.push_back(failed_row("8", figure, "no second delay of stage " + missing));
        return rows;
    }
    Row sum = absolute_row("8", figure, "ps", path.arrival_ns * 1e3, second_ns * 1e3,
                           (path_print_ns + spread_ns) * 1e3);
    sum.notes.push_back(std::to_string(path.stages.size()) + " cells, tables of " + where);
    rows.push_back(sum);
    return rows;
}

inline std::vector<Row> check_path_delay(const Inputs& inputs) {
    const std::string log_where = "build/work/mapping/tt/sta.log";
    const std::string library_where = "build/work/mapping/tt.lib";
    const ReportedPath path = read_sta_path(read_file(inputs.mapping_log_path), log_where);
    const LibertyGroup library = parse_liberty(read_file(inputs.mapping_liberty_path), library_where);
    require_path_units(library, library_where);
    return path_rows(path, library, library_where);
}

}  // namespace second_checks
