// ============================================================================
// parser.hpp : Liberty group tree, reader and printer
// ============================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace approxeffort {

// Quoted strings are stored without their quotes.
struct LibertyGroup {
    std::string type;
    std::vector<std::string> args;
    std::vector<std::pair<std::string, std::string>> simple;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;
    std::vector<LibertyGroup> groups;
};

bool operator==(const LibertyGroup& left, const LibertyGroup& right);
bool operator!=(const LibertyGroup& left, const LibertyGroup& right);

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

std::string read_liberty_text(const std::string& path);

// The text must hold exactly one top-level group.
LibertyGroup parse_liberty(const std::string& text, const std::string& source);
LibertyGroup parse_liberty_file(const std::string& path);

// Library group up to its first cell group, with no cells in the result.
LibertyGroup parse_library_head(const std::string& text, const std::string& source);

// One cell group found by name in a library text.
LibertyGroup parse_cell(const std::string& text, const std::string& cell, const std::string& source);

// ----------------------------------------------------------------------------
// Printing
// ----------------------------------------------------------------------------

// Complex attributes are printed first, then simple ones, then groups, so
// unit and define statements precede the values that depend on them.
std::string format_liberty(const LibertyGroup& group, int indent = 0);

// ----------------------------------------------------------------------------
// Lookup
// ----------------------------------------------------------------------------

std::vector<const LibertyGroup*> find_groups(const LibertyGroup& group, const std::string& type);

// Throws when the attribute is missing or appears more than once.
const std::string& simple_value(const LibertyGroup& group, const std::string& name);
const std::vector<std::string>& complex_args(const LibertyGroup& group, const std::string& name);

bool has_simple(const LibertyGroup& group, const std::string& name);

double parse_liberty_number(const std::string& text, const std::string& what);
std::vector<double> parse_liberty_list(const std::string& text, const std::string& what);

}  // namespace approxeffort
