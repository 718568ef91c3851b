// ============================================================================
// deck_load.cpp : decks, transients and model-load share per step
// ============================================================================
#include "study/deck_load.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace approxeffort {

double load_share(const StepDecks& step, double load_s) {
    if (step.decks <= 0) throw std::runtime_error("step " + step.step + " ran no deck");
    if (!(std::isfinite(step.cpu_s) && step.cpu_s > 0))
        throw std::runtime_error("step " + step.step + " has no positive CPU time");
    if (!(std::isfinite(load_s) && load_s > 0)) throw std::runtime_error("the model load is not a positive time");
    return static_cast<double>(step.decks) * load_s / step.cpu_s;
}

std::vector<std::string> step_load_lines(const std::vector<StepDecks>& steps, double load_s,
                                         const std::string& load_basis) {
    std::vector<std::string> lines;
    char line[200];
    std::snprintf(line, sizeof line, "Decks and model loads per step (model load %.2f s a deck, %s)", load_s,
                  load_basis.c_str());
    lines.push_back(line);
    std::snprintf(line, sizeof line, "  %-34s %6s %11s %9s %11s", "step", "decks", "transients", "CPU s", "load share");
    lines.push_back(line);
    for (const auto& step : steps) {
        const double share = load_share(step, load_s);
        std::snprintf(line, sizeof line, "  %-34s %6ld %11ld %9.1f %11.3f", step.step.c_str(), step.decks,
                      step.transients, step.cpu_s, share);
        lines.push_back(line);
    }
    return lines;
}

}  // namespace approxeffort
