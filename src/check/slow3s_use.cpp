// ============================================================================
// slow3s_use.cpp : whole-cell rule of the slow3s library
// ============================================================================
#include "check/slow3s_use.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>

namespace approxeffort {

std::vector<std::string> slow3s_misses(const std::vector<std::string>& keys, const std::vector<std::string>& steps,
                                       const std::vector<Slow3sFigure>& figures,
                                       const std::map<std::string, std::string>& faster,
                                       const std::set<std::string>& listed) {
    std::map<std::string, std::string> missed;
    for (const auto& [key, text] : faster) {
        if (std::find(keys.begin(), keys.end(), key) == keys.end())
            throw std::runtime_error("slow not faster names " + key + ", which is no group of the cell");
        missed[key] = text;
    }
    std::set<std::pair<std::string, std::string>> judged;
    for (const Slow3sFigure& figure : figures) {
        if (std::find(keys.begin(), keys.end(), figure.key) == keys.end())
            throw std::runtime_error("slow3s " + figure.step + " judges " + figure.key + ", which is no group of the cell");
        if (!std::isfinite(figure.share))
            throw std::runtime_error("slow3s " + figure.step + ": share of " + figure.key + " is no number");
        judged.insert({figure.step, figure.key});
        if (figure.share > 1.0) {
            char text[160];
            std::snprintf(text, sizeof text, "%s %s %s %.3f of the bound", figure.step.c_str(), figure.edge.c_str(),
                          figure.quantity.c_str(), figure.share);
            std::string& line = missed[figure.key];
            line += (line.empty() ? "" : ", ") + std::string(text);
        }
    }

    std::vector<std::string> reasons;
    for (const std::string& key : keys) {
        for (const std::string& step : steps)
            if (!judged.count({step, key})) throw std::runtime_error("the slow3s " + step + " has no figure for " + key);
        const bool misses = missed.count(key) > 0;
        const bool is_listed = listed.count(key) > 0;
        if (misses && !is_listed)
            throw std::runtime_error(key + " misses a slow3s gate (" + missed[key] + ") and signoff/pending does not list it");
        if (!misses && is_listed)
            throw std::runtime_error("signoff/pending lists " + key + " as a slow3s miss, but it passes every slow3s gate");
        if (misses) reasons.push_back(key + ": " + missed[key]);
    }
    for (const std::string& key : listed)
        if (std::find(keys.begin(), keys.end(), key) == keys.end())
            throw std::runtime_error("signoff/pending lists " + key + " as a slow3s miss, which is no group of the cell");
    return reasons;
}

}  // namespace approxeffort
