// ============================================================================
// text.hpp : small text helpers shared by the readers
// ============================================================================
#pragma once

#include <algorithm>
#include <cctype>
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

}  // namespace approxeffort
