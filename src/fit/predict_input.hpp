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

}  // namespace approxeffort
