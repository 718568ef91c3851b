// ============================================================================
// tool_read.hpp : OpenSTA and Yosys read Liberty files cleanly
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace approxeffort {

struct ReadVerdict {
    std::string file;
    bool sta_ok = false, yosys_ok = false;
    std::vector<std::string> problems;
};

// Each script prints this line once the file is read.
constexpr const char* read_end_marker = "approxeffort read end";

// A judge sets only its own tool's flag; the other stays false.
ReadVerdict judge_sta_read(const std::string& file, const std::string& log);
ReadVerdict judge_yosys_read(const std::string& file, const std::string& log);

// Both tools on each file, with scripts and logs kept in the work folder
// under the file's position and name (3_sky130_fd_sc_hd__inv_1.sta.log).
std::vector<ReadVerdict> read_libraries(const std::vector<std::string>& files, const std::string& work_folder);

// ----------------------------------------------------------------------------
// Running the tools
// ----------------------------------------------------------------------------

constexpr int tool_timeout_seconds = 600;

std::string shell_quote(const std::string& text);

// Runs the command under timeout with stdout and stderr in the log; returns
// the exit status, 124 on a time-out and 128 + N on signal N.
int run_logged(const std::string& command, const std::string& log_path, int timeout_seconds = tool_timeout_seconds);

// The status as a problem text; empty for 0.
std::string exit_problem(const std::string& tool, int status);

std::string read_text_file(const std::string& path);
void write_text_file(const std::string& path, const std::string& text);

}  // namespace approxeffort
