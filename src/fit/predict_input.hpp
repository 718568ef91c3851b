// ============================================================================
// predict_input.hpp : factor point, number and model file for predict
// ============================================================================
#pragma once

#include <string>

#include <nlohmann/json.hpp>

#include "doe/designs.hpp"

namespace approxeffort {

// A whole finite number, or a runtime_error naming what it was for.
double parse_number(const std::string& text, const std::string& what);

// "x1,x2,x3,x4": exactly four numbers.
Coded parse_point(const std::string& text);

// The model file as json; a missing or garbled file throws with its path.
nlohmann::json read_model_file(const std::string& path);

// The coded box that a model's design spans, -reach to reach on every factor.
struct FactorRange {
    std::string design;
    double reach = 0;
};

// Taken from the design that the model names, so that the range is the
// design's own. An unknown or missing design, or stored points that are not
// the design's, throw.
FactorRange factor_range(const nlohmann::json& model);

// Throws for a factor outside the range, naming the factor and the range.
void require_in_range(const Coded& x, const FactorRange& range);

}  // namespace approxeffort
