// ============================================================================
// deck_load.hpp : decks, transients and model-load share per step
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace approxeffort {

// The decks one step ran for one cell, with their CPU seconds from cpu.txt.
struct StepDecks {
    std::string step;
    long decks = 0;
    long transients = 0;
    double cpu_s = 0;
};

// Share of the step's CPU that its decks spend loading the models, each deck
// paying load_s once. Throws on a step with no decks, a CPU time that is not
// positive, or a load that is not positive.
double load_share(const StepDecks& step, double load_s);

// Table of every step with its load share. load_basis names where load_s
// was measured.
std::vector<std::string> step_load_lines(const std::vector<StepDecks>& steps, double load_s,
                                         const std::string& load_basis);

}  // namespace approxeffort
