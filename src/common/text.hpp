// ============================================================================
// text.hpp : small text helpers shared by the readers
// ============================================================================
#pragma once

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cstdio>
#include <string>

namespace approxeffort {

inline std::string lower_case(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// one number by a printf pattern, for messages and reports
inline std::string format_number_as(const char* pattern, double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

// The shortest text that reads back as the same double, so a value just past
// a limit never prints as the limit itself.
inline std::string exact_number(double value) {
    char buffer[32];
    const auto written = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::general);
    return std::string(buffer, written.ptr);
}

}  // namespace approxeffort
