// ============================================================================
// tool_read.cpp : OpenSTA and Yosys read Liberty files cleanly
// ============================================================================
#include "check/tool_read.hpp"

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "common/text.hpp"

namespace approxeffort {

namespace fs = std::filesystem;

namespace {

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

bool has_marker(const std::string& log) {
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        if (line == read_end_marker) return true;
    return false;
}

}  // namespace

// ============================================================================
// judges
// ============================================================================

// OpenSTA 3.1.0 numbers its messages ("Warning 1259: x.lib line 128, ..."),
// so the words are matched anywhere in the line and in any case.
ReadVerdict judge_sta_read(const std::string& file, const std::string& log) {
    ReadVerdict verdict;
    verdict.file = file;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        const std::string folded = lower_case(line);
        if (holds(folded, "warning") || holds(folded, "error")) verdict.problems.push_back("sta: " + line);
    }
    if (!has_marker(log)) verdict.problems.push_back("sta: the log has no end marker");
    verdict.sta_ok = verdict.problems.empty();
    return verdict;
}

// Yosys echoes the file name in its own lines, so only its message prefixes
// count. A cell defined twice is only logged as replaced, never warned about.
ReadVerdict judge_yosys_read(const std::string& file, const std::string& log) {
    ReadVerdict verdict;
    verdict.file = file;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        if (holds(line, "Warning:") || holds(line, "ERROR:") || holds(line, "Error:") ||
            line.rfind("Replacing existing", 0) == 0)
            verdict.problems.push_back("yosys: " + line);
    }
    if (!has_marker(log)) verdict.problems.push_back("yosys: the log has no end marker");
    verdict.yosys_ok = verdict.problems.empty();
    return verdict;
}

// ============================================================================
// runs
// ============================================================================

std::vector<ReadVerdict> read_libraries(const std::vector<std::string>& files, const std::string& work_folder) {
    fs::create_directories(work_folder);
    std::vector<ReadVerdict> verdicts;
    for (std::size_t index = 0; index < files.size(); ++index) {
        const std::string& file = files[index];
        ReadVerdict verdict;
        verdict.file = file;
        if (!fs::is_regular_file(file)) {
            verdict.problems.push_back("no such file");
            verdicts.push_back(verdict);
            continue;
        }
        const std::string base =
            (fs::path(work_folder) / (std::to_string(index) + "_" + fs::path(file).stem().string())).string();

        // OpenSTA
        write_text_file(base + ".sta.tcl", "read_liberty {" + file + "}\nputs \"" + read_end_marker + "\"\n");
        const int sta_status =
            run_logged("sta -no_init -no_splash -exit " + shell_quote(base + ".sta.tcl"), base + ".sta.log");
        ReadVerdict sta = judge_sta_read(file, read_text_file(base + ".sta.log"));
        if (!exit_problem("sta", sta_status).empty()) sta.problems.push_back(exit_problem("sta", sta_status));
        verdict.sta_ok = sta.problems.empty();

        // Yosys
        write_text_file(base + ".ys", "read_liberty -lib " + file + "\nlog " + read_end_marker + "\n");
        const int yosys_status = run_logged("yosys -s " + shell_quote(base + ".ys"), base + ".yosys.log");
        ReadVerdict yosys = judge_yosys_read(file, read_text_file(base + ".yosys.log"));
        if (!exit_problem("yosys", yosys_status).empty())
            yosys.problems.push_back(exit_problem("yosys", yosys_status));
        verdict.yosys_ok = yosys.problems.empty();

        verdict.problems = sta.problems;
        verdict.problems.insert(verdict.problems.end(), yosys.problems.begin(), yosys.problems.end());
        verdicts.push_back(verdict);
    }
    return verdicts;
}

// ============================================================================
// tool runner
// ============================================================================

std::string shell_quote(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

int run_logged(const std::string& command, const std::string& log_path, int timeout_seconds) {
    const std::string line = "timeout --kill-after=10 " + std::to_string(timeout_seconds) + " " + command + " > " +
                             shell_quote(log_path) + " 2>&1";
    const int status = std::system(line.c_str());
    if (status == -1) throw std::runtime_error("cannot start a shell for: " + command);
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    return 128 + WTERMSIG(status);
}

std::string exit_problem(const std::string& tool, int status) {
    if (status == 0) return "";
    if (status == 124) return tool + ": timed out";
    if (status == 127) return tool + ": not found on PATH";
    if (status > 128) return tool + ": killed by signal " + std::to_string(status - 128);
    return tool + ": exit status " + std::to_string(status);
}

void write_text_file(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    if (!file) throw std::runtime_error("cannot write '" + path + "'");
}

std::string read_text_file(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error("cannot open '" + path + "'");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace approxeffort
