// ============================================================================
// lef.cpp : cell area from a LEF macro
// ============================================================================
#include "liberty/lef.hpp"

#include "liberty/parser.hpp"

#include <cmath>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace approxeffort {

namespace {

// Words of the file with '#' comments removed.
std::vector<std::string> lef_words(const std::string& text) {
    std::vector<std::string> words;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos) {
            line.erase(hash);
        }
        std::istringstream split(line);
        std::string word;
        while (split >> word) {
            words.push_back(word);
        }
    }
    return words;
}

double size_value(const std::string& text, const std::string& where) {
    const double value = parse_liberty_number(text, where);
    if (!(value > 0.0)) {
        throw std::runtime_error(where + ": SIZE must be positive");
    }
    return value;
}

}  // namespace

double read_lef_area_um2(const std::string& lef_path, const std::string& cell) {
    const std::vector<std::string> words = lef_words(read_liberty_text(lef_path));
    const std::string where = lef_path + ": MACRO " + cell;

    std::size_t at = 0;
    while (at + 1 < words.size() && !(words[at] == "MACRO" && words[at + 1] == cell)) {
        ++at;
    }
    if (at + 1 >= words.size()) {
        throw std::runtime_error(where + " not found");
    }

    for (at += 2; at < words.size(); ++at) {
        if (words[at] == "END" && at + 1 < words.size() && words[at + 1] == cell) {
            break;
        }
        if (words[at] != "SIZE") {
            continue;
        }
        if (at + 4 >= words.size() || words[at + 2] != "BY" || words[at + 4] != ";") {
            throw std::runtime_error(where + ": SIZE is not of the form 'SIZE w BY h ;'");
        }
        const double width = size_value(words[at + 1], where + " SIZE width");
        const double height = size_value(words[at + 3], where + " SIZE height");
        return width * height;
    }
    throw std::runtime_error(where + " has no SIZE statement");
}

}  // namespace approxeffort
