// ============================================================================
// mapping.cpp : abc mapping and OpenSTA timing of the synth design
// ============================================================================
#include "check/mapping.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "cell/kit.hpp"
#include "check/tool_read.hpp"
#include "common/text.hpp"

namespace approxeffort {

namespace fs = std::filesystem;

namespace {

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

bool starts_with(const std::string& text, const std::string& start) { return text.rfind(start, 0) == 0; }

std::string trim_right(std::string text) {
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back()))) text.pop_back();
    return text;
}

std::vector<std::string> log_lines(const std::string& log) {
    std::vector<std::string> lines;
    std::istringstream stream(log);
    std::string line;
    while (std::getline(stream, line)) lines.push_back(trim_right(line));
    return lines;
}

bool has_line(const std::vector<std::string>& lines, const std::string& wanted) {
    for (const auto& line : lines)
        if (line == wanted) return true;
    return false;
}

// ============================================================================
// Liberty functions
// ============================================================================

class FunctionReader {
public:
    FunctionReader(const std::string& text, const std::map<std::string, bool>& pins) : text_(text), pins_(pins) {}

    bool read() {
        const bool value = any();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return value;
    }

private:
    const std::string& text_;
    const std::map<std::string, bool>& pins_;
    std::size_t at_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("function \"" + text_ + "\": " + what);
    }

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    bool next_is(char c) {
        skip();
        return at_ < text_.size() && text_[at_] == c;
    }

    bool starts_operand() {
        skip();
        if (at_ >= text_.size()) return false;
        const char c = text_[at_];
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '(' || c == '!';
    }

    bool any() {
        bool value = product();
        while (next_is('|') || next_is('+')) {
            ++at_;
            const bool right = product();
            value = value || right;
        }
        return value;
    }

    // A space between two operands is an AND.
    bool product() {
        bool value = exclusive();
        for (;;) {
            if (next_is('&') || next_is('*')) ++at_;
            else if (!starts_operand()) break;
            const bool right = exclusive();
            value = value && right;
        }
        return value;
    }

    bool exclusive() {
        bool value = unary();
        while (next_is('^')) {
            ++at_;
            value = value != unary();
        }
        return value;
    }

    bool unary() {
        if (next_is('!')) {
            ++at_;
            return !unary();
        }
        bool value = primary();
        while (next_is('\'')) {
            ++at_;
            value = !value;
        }
        return value;
    }

    bool primary() {
        skip();
        if (at_ >= text_.size()) fail("ends early");
        if (text_[at_] == '(') {
            ++at_;
            const bool value = any();
            if (!next_is(')')) fail("a '(' is not closed");
            ++at_;
            return value;
        }
        std::size_t end = at_;
        while (end < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[end])) || text_[end] == '_')) ++end;
        if (end == at_) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        const std::string word = text_.substr(at_, end - at_);
        at_ = end;
        if (word == "0") return false;
        if (word == "1") return true;
        const auto pin = pins_.find(word);
        if (pin == pins_.end()) fail("names no input pin '" + word + "'");
        return pin->second;
    }
};

// ============================================================================
// Verilog tokens
// ============================================================================

struct Token {
    enum Kind { word, number, mark } kind;
    std::string text;
};

// Escaped identifiers lose their backslash, so \$_AND_ reads as $_AND_.
std::vector<Token> verilog_tokens(const std::string& text) {
    std::vector<Token> tokens;
    std::size_t at = 0;
    auto is_word = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; };
    while (at < text.size()) {
        const char c = text[at];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
        } else if (text.compare(at, 2, "//") == 0) {
            at = text.find('\n', at);
            if (at == std::string::npos) at = text.size();
        } else if (text.compare(at, 2, "/*") == 0 || text.compare(at, 2, "(*") == 0) {
            const std::string close = text[at] == '/' ? "*/" : "*)";
            const std::size_t end = text.find(close, at + 2);
            if (end == std::string::npos) throw std::runtime_error("netlist: a comment or attribute is not closed");
            at = end + 2;
        } else if (c == '\\') {
            std::size_t end = at + 1;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))) ++end;
            tokens.push_back({Token::word, text.substr(at + 1, end - at - 1)});
            at = end;
        } else if (std::isdigit(static_cast<unsigned char>(c)) || c == '\'') {
            std::size_t end = at + 1;
            while (end < text.size() && (is_word(text[end]) || text[end] == '\'')) ++end;
            tokens.push_back({Token::number, text.substr(at, end - at)});
            at = end;
        } else if (is_word(c)) {
            std::size_t end = at + 1;
            while (end < text.size() && is_word(text[end])) ++end;
            tokens.push_back({Token::word, text.substr(at, end - at)});
            at = end;
        } else {
            tokens.push_back({Token::mark, std::string(1, c)});
            ++at;
        }
    }
    return tokens;
}

bool is_mark(const Token& token, char c) { return token.kind == Token::mark && token.text[0] == c; }

bool is_connection(const Token& token) {
    if (token.kind != Token::mark) return true;
    const char c = token.text[0];
    return c == '[' || c == ']' || c == ':' || c == '{' || c == '}' || c == ',';
}

const std::string scorr_warning =
    "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").";

}  // namespace

// ============================================================================
// cells abc needs
// ============================================================================

std::string need_name(MappingNeed need) {
    return need == MappingNeed::buffer ? "a buffer" : "a two-input AND, NAND, OR or NOR";
}

bool evaluate_function(const std::string& function, const std::map<std::string, bool>& pins) {
    return FunctionReader(function, pins).read();
}

std::vector<MappingNeed> missing_needs(const LibertyGroup& library) {
    if (library.type != "library") throw std::runtime_error("the top group is '" + library.type + "', not a library");
    bool buffer = false, two_input_gate = false;
    for (const LibertyGroup* cell : find_groups(library, "cell")) {
        if (has_simple(*cell, "dont_use") && lower_case(simple_value(*cell, "dont_use")) == "true") continue;

        // pins
        std::vector<std::string> inputs;
        std::vector<const LibertyGroup*> outputs;
        for (const LibertyGroup* pin : find_groups(*cell, "pin")) {
            if (pin->args.size() != 1 || !has_simple(*pin, "direction")) continue;
            const std::string direction = simple_value(*pin, "direction");
            if (direction == "input") inputs.push_back(pin->args[0]);
            else if (direction == "output") outputs.push_back(pin);
        }
        if (outputs.size() != 1 || !has_simple(*outputs[0], "function")) continue;
        const std::string& function = simple_value(*outputs[0], "function");

        // truth table, first input as the high bit; a wider cell is only read
        std::map<std::string, bool> pins;
        for (const auto& input : inputs) pins[input] = false;
        unsigned rows = 0;
        try {
            evaluate_function(function, pins);
            for (unsigned row = 0; inputs.size() <= 2 && row < (1u << inputs.size()); ++row) {
                for (std::size_t i = 0; i < inputs.size(); ++i) pins[inputs[i]] = (row >> (inputs.size() - 1 - i)) & 1u;
                if (evaluate_function(function, pins)) rows |= 1u << row;
            }
        } catch (const std::runtime_error& error) {
            throw std::runtime_error("cell " + (cell->args.empty() ? "?" : cell->args[0]) + ": " + error.what());
        }
        if (inputs.size() == 1 && rows == 0b10) buffer = true;
        if (inputs.size() == 2 && (rows == 0b1000 || rows == 0b0111 || rows == 0b1110 || rows == 0b0001))
            two_input_gate = true;
    }
    std::vector<MappingNeed> missing;
    if (!buffer) missing.push_back(MappingNeed::buffer);
    if (!two_input_gate) missing.push_back(MappingNeed::two_input_gate);
    return missing;
}

std::optional<MappingNeed> need_by_name(const std::string& cell) {
    std::string base = cell;
    const std::size_t prefix = base.rfind("__");
    if (prefix != std::string::npos) base = base.substr(prefix + 2);
    const std::size_t drive = base.rfind('_');
    if (drive == std::string::npos || drive + 1 == base.size()) return std::nullopt;
    for (std::size_t i = drive + 1; i < base.size(); ++i)
        if (!std::isdigit(static_cast<unsigned char>(base[i]))) return std::nullopt;
    base.resize(drive);
    if (base == "buf") return MappingNeed::buffer;
    if (base == "and2" || base == "nand2" || base == "or2" || base == "nor2") return MappingNeed::two_input_gate;
    return std::nullopt;
}

// ============================================================================
// judges
// ============================================================================

// abc's default script runs scorr, which warns on every design without
// flip-flops, so that exact line is allowed. abc prints some of its own
// errors without the "ABC:" prefix, and Yosys reports a crash of abc as a
// status in hex (B is signal 11).
MapLog judge_map_log(const std::string& log) {
    MapLog result;
    const std::vector<std::string> lines = log_lines(log);
    std::size_t abc_pass = lines.size();
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::string& line = lines[index];
        if (holds(line, "Executing ABC pass")) abc_pass = index;
        if (starts_with(line, "ERROR: ABC") || starts_with(line, "ABC: Error") || holds(line, "** cmd error"))
            result.abc_failed = true;
        if (line == scorr_warning) continue;
        if (holds(line, "Warning:") || holds(line, "ERROR:") || holds(line, "Error:") || holds(line, "cmd error") ||
            starts_with(line, "Replacing existing"))
            result.problems.push_back("yosys: " + line);
    }
    if (abc_pass == lines.size()) result.problems.push_back("yosys: the log has no ABC pass");
    if (!has_line(lines, mapping_end_marker)) result.problems.push_back("yosys: the log has no end marker");

    // abc's own lines
    if (result.abc_failed)
        for (std::size_t index = abc_pass + 1; index < lines.size(); ++index) {
            const std::string folded = lower_case(lines[index]);
            if (holds(folded, "error") || holds(folded, "cannot") || holds(folded, "failed"))
                result.abc_messages.push_back(lines[index]);
        }
    return result;
}

MappedCells judge_netlist(const std::string& netlist, const std::set<std::string>& library_cells) {
    MappedCells result;
    std::vector<Token> tokens;
    try {
        tokens = verilog_tokens(netlist);
    } catch (const std::runtime_error& error) {
        result.problems.push_back(error.what());
        return result;
    }

    int modules = 0;
    std::map<std::string, int> operators;
    auto skip_statement = [&](std::size_t& at) {
        while (at < tokens.size() && !is_mark(tokens[at], ';')) ++at;
        if (at == tokens.size()) return false;
        ++at;
        return true;
    };
    std::size_t at = 0;
    while (at < tokens.size()) {
        const Token& token = tokens[at];
        if (token.kind == Token::word && token.text == "endmodule") {
            ++at;
            continue;
        }
        if (token.kind == Token::word && token.text == "module") ++modules;
        if (token.kind == Token::word && (token.text == "module" || token.text == "input" || token.text == "output" ||
                                          token.text == "inout" || token.text == "wire" || token.text == "reg")) {
            if (!skip_statement(at)) result.problems.push_back("netlist: '" + token.text + "' is not ended");
            continue;
        }

        // assign, connections only
        if (token.kind == Token::word && token.text == "assign") {
            std::size_t end = at + 1;
            while (end < tokens.size() && !is_mark(tokens[end], '=')) ++end;
            for (++end; end < tokens.size() && !is_mark(tokens[end], ';'); ++end)
                if (!is_connection(tokens[end])) ++operators[tokens[end].text];
            if (end == tokens.size()) {
                result.problems.push_back("netlist: an assign is not ended");
                break;
            }
            at = end + 1;
            continue;
        }

        // instance: TYPE NAME ( ... ) ;
        if (token.kind == Token::word && at + 2 < tokens.size() && tokens[at + 1].kind == Token::word &&
            is_mark(tokens[at + 2], '(')) {
            int depth = 0;
            std::size_t end = at + 2;
            for (; end < tokens.size(); ++end) {
                if (is_mark(tokens[end], '(')) ++depth;
                if (is_mark(tokens[end], ')') && --depth == 0) break;
            }
            if (end + 1 >= tokens.size() || !is_mark(tokens[end + 1], ';')) {
                result.problems.push_back("netlist: instance " + tokens[at + 1].text + " is not ended");
                break;
            }
            ++result.counts[token.text];
            ++result.total;
            at = end + 2;
            continue;
        }
        result.problems.push_back("netlist: unparsed text at '" + token.text + "'");
        break;
    }

    // judged by type
    for (const auto& [type, count] : result.counts) {
        if (starts_with(type, "$"))
            result.problems.push_back("netlist: Yosys internal cell " + type + " left (" + std::to_string(count) + ")");
        else if (!library_cells.count(type))
            result.problems.push_back("netlist: cell " + type + " is not in the library (" + std::to_string(count) + ")");
    }
    for (const auto& [mark, count] : operators)
        result.problems.push_back("netlist: logic left in assign statements, operator '" + mark + "' (" +
                                  std::to_string(count) + ")");
    if (modules != 1) result.problems.push_back("netlist: " + std::to_string(modules) + " modules, not one");
    if (result.total == 0) result.problems.push_back("netlist: no cell instance");
    return result;
}

TimedPath judge_timing_log(const std::string& log) {
    TimedPath result;
    const std::vector<std::string> lines = log_lines(log);
    int starts = 0, ends = 0, arrivals = 0;
    for (const std::string& line : lines) {
        const std::string folded = lower_case(line);
        if (holds(folded, "warning") || holds(folded, "error")) result.problems.push_back("sta: " + line);
        if (line == "No paths found.") result.problems.push_back("sta: no path found");

        // path ends
        for (const auto& [label, field, count] :
             {std::tuple{"Startpoint: ", &result.startpoint, &starts}, std::tuple{"Endpoint: ", &result.endpoint, &ends}}) {
            if (!starts_with(line, label)) continue;
            const std::string rest = line.substr(std::string(label).size());
            *field = rest.substr(0, rest.find(" ("));
            ++*count;
        }

        // arrival
        const std::string arrival_label = "data arrival time";
        if (line.size() > arrival_label.size() &&
            line.compare(line.size() - arrival_label.size(), arrival_label.size(), arrival_label) == 0) {
            ++arrivals;
            std::istringstream words(line);
            std::string number;
            words >> number;
            char* end = nullptr;
            errno = 0;
            const double value = std::strtod(number.c_str(), &end);
            if (number.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
                result.problems.push_back("sta: arrival time '" + number + "' is not a number");
            else if (value <= 0)
                result.problems.push_back("sta: arrival time " + exact_number(value) + " ns is not positive");
            else
                result.arrival_ns = value;
        }
    }
    if (starts != 1 || ends != 1 || arrivals != 1)
        result.problems.push_back("sta: " + std::to_string(arrivals) + " arrival times, " + std::to_string(starts) +
                                  " startpoints and " + std::to_string(ends) + " endpoints, not one path");
    if (!has_line(lines, timing_end_marker)) result.problems.push_back("sta: the log has no end marker");
    return result;
}

// ============================================================================
// corner rule
// ============================================================================

CornerJudgement judge_corner(const std::string& corner, const std::vector<MappingNeed>& missing,
                             const std::vector<std::string>& mapping_problems, bool abc_failed,
                             const std::vector<std::pair<std::string, std::string>>& pending) {
    if (corner != "tt" && corner != "slow3s")
        throw std::runtime_error("mapping corner '" + corner + "' is neither tt nor slow3s");
    CornerJudgement judgement;
    std::vector<std::string> faults;
    const std::string key = "miss:mapping:" + corner;

    // the corner's mapping row
    std::vector<std::string> rows;
    for (const auto& [row_key, reason] : pending)
        if (row_key == key) rows.push_back(reason);
    if (rows.size() > 1) faults.push_back("signoff/pending holds " + key + " more than once");

    // listed misses among the cells the row names
    std::map<MappingNeed, std::vector<std::string>> listed;
    if (!mapping_problems.empty() && !missing.empty() && abc_failed && !rows.empty()) {
        std::string text = rows[0], word;
        for (char& c : text)
            if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = ' ';
        std::istringstream words(text);
        std::set<std::string> named;
        while (words >> word) {
            const std::optional<MappingNeed> need = need_by_name(word);
            if (!need) continue;
            const std::string cell = full_cell_name(word);
            if (!named.insert(cell).second) continue;
            bool cell_listed = false;
            for (const auto& row : pending) {
                if (!starts_with(row.first, "miss:" + cell + ":")) continue;
                const bool slow3s_row = starts_with(row.first, "miss:" + cell + ":slow3s:");
                if (slow3s_row == (corner == "slow3s")) cell_listed = true;
            }
            if (cell_listed) listed[*need].push_back(cell);
            else faults.push_back(key + " names " + cell + ", which is no listed " + corner + " miss");
        }
    }

    // verdict
    bool covered = false;
    if (mapping_problems.empty()) {
        if (!rows.empty()) faults.push_back(key + " is listed, but the mapping passes; the row must be removed");
    } else if (missing.empty()) {
        if (!rows.empty()) faults.push_back(key + " is listed, but the library has every cell abc needs");
    } else if (!abc_failed) {
        faults.push_back("the library lacks a cell abc needs, but the failure is not abc's");
    } else {
        covered = true;
        for (MappingNeed need : missing) {
            if (listed.count(need)) {
                for (const auto& cell : listed[need]) judgement.listed_cells.push_back(cell);
                continue;
            }
            covered = false;
            if (rows.empty())
                faults.push_back("the library lacks " + need_name(need) + ", and signoff/pending has no " + key);
            else
                faults.push_back("the library lacks " + need_name(need) + ", and " + key +
                                 " names no listed miss that is one");
        }
    }
    if (faults.empty() && mapping_problems.empty()) judgement.verdict = MappingVerdict::pass;
    else if (faults.empty() && covered) judgement.verdict = MappingVerdict::listed_miss;
    else judgement.listed_cells.clear();
    judgement.reasons = faults;
    judgement.reasons.insert(judgement.reasons.end(), mapping_problems.begin(), mapping_problems.end());
    return judgement;
}

// ============================================================================
// runs
// ============================================================================

MappingFiles project_mapping_files(const std::string& root) {
    MappingFiles files;
    files.design = (fs::path(root) / "synth" / "adder_mux.v").string();
    files.yosys_template = (fs::path(root) / "synth" / "map.ys").string();
    files.sta_script = (fs::path(root) / "sta" / "time_mapped.tcl").string();
    return files;
}

MappingRun map_and_time(const std::string& liberty, const MappingFiles& files, const std::string& work_folder) {
    MappingRun run;
    run.liberty = liberty;
    fs::create_directories(work_folder);
    const fs::path work = fs::absolute(work_folder);
    const std::string script = (work / "map.ys").string(), yosys_log = (work / "yosys.log").string(),
                      netlist = (work / "mapped.v").string(), wrapper = (work / "time.tcl").string(),
                      sta_log = (work / "sta.log").string();
    for (const auto& path : {script, yosys_log, netlist, wrapper, sta_log}) fs::remove(path);

    // library
    std::set<std::string> cells;
    try {
        const LibertyGroup library = parse_liberty_file(liberty);
        run.missing = missing_needs(library);
        if (!library.args.empty()) run.library_name = library.args[0];
        for (const LibertyGroup* cell : find_groups(library, "cell"))
            if (!cell->args.empty()) cells.insert(cell->args[0]);
    } catch (const std::exception& error) {
        run.problems.push_back("library: " + std::string(error.what()));
        return run;
    }

    // script from the template
    std::string text;
    try {
        text = read_text_file(files.yosys_template);
        for (const auto& path : {files.design, files.sta_script})
            if (!fs::is_regular_file(path)) throw std::runtime_error("no file '" + path + "'");
    } catch (const std::exception& error) {
        run.problems.push_back("mapping files: " + std::string(error.what()));
        return run;
    }
    const std::string sta_script = fs::absolute(files.sta_script).string();
    const std::vector<std::pair<std::string, std::string>> fills = {
        {"{liberty}", fs::absolute(liberty).string()},
        {"{design}", fs::absolute(files.design).string()},
        {"{netlist}", netlist},
        {"{top}", files.top}};

    // Neither script quotes its paths.
    for (const auto& value : {fills[0].second, fills[1].second, netlist, files.top, sta_script})
        if (value.find_first_of(" \t\n{}\"") != std::string::npos) {
            run.problems.push_back("mapping files: '" + value + "' holds a space, quote or brace");
            return run;
        }
    for (const auto& [place, value] : fills) {
        if (!holds(text, place)) {
            run.problems.push_back("mapping files: " + files.yosys_template + " has no " + place);
            return run;
        }
        for (std::size_t at = text.find(place); at != std::string::npos; at = text.find(place, at + value.size()))
            text.replace(at, place.size(), value);
    }
    write_text_file(script, text);

    // Yosys
    const int yosys_status = run_logged("yosys -s " + shell_quote(script), yosys_log);
    run.map = judge_map_log(read_text_file(yosys_log));
    run.problems = run.map.problems;
    if (!exit_problem("yosys", yosys_status).empty()) run.problems.push_back(exit_problem("yosys", yosys_status));
    if (fs::is_regular_file(netlist)) {
        run.cells = judge_netlist(read_text_file(netlist), cells);
        run.problems.insert(run.problems.end(), run.cells.problems.begin(), run.cells.problems.end());
    } else {
        run.problems.push_back("yosys: no mapped netlist");
    }
    if (!run.problems.empty()) {
        run.problems.push_back("sta: not run, because the mapping failed");
        return run;
    }

    // OpenSTA
    write_text_file(wrapper, "set liberty_file {" + fs::absolute(liberty).string() + "}\nset netlist_file {" + netlist +
                                 "}\nset top_module " + files.top + "\nsource {" + sta_script + "}\n");
    const int sta_status = run_logged("sta -no_init -no_splash -exit " + shell_quote(wrapper), sta_log);
    run.timed = true;
    run.path = judge_timing_log(read_text_file(sta_log));
    run.problems = run.path.problems;
    if (!exit_problem("sta", sta_status).empty()) run.problems.push_back(exit_problem("sta", sta_status));
    return run;
}

}  // namespace approxeffort
