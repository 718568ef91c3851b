// ============================================================================
// text.hpp : small text helpers shared by the readers
// ============================================================================
#pragma once

#include <algorithm>
#include <cctype>
#include <string>

namespace approxeffort {

inline std::string lower_case(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

}  // namespace approxeffort
