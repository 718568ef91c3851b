// ============================================================================
// response_surface.hpp : response surfaces over coded factors and fit figures
// ============================================================================
#pragma once

#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "doe/designs.hpp"
#include "fit/logical_effort.hpp"

namespace approxeffort {

struct SurfaceFit {
    std::string design;  // for messages
    Terms terms;
    std::vector<double> coefficients;  // in term_names(terms) order
    FitFigures figures;
};

// Least squares by column-pivoting QR. Every failure, including a rank below
// the term count, a constant response and no residual degrees of freedom,
// throws std::runtime_error naming the design.
SurfaceFit fit_surface(const std::string& design, Terms terms, const std::vector<Coded>& points,
                       const std::vector<double>& values);

double evaluate(const SurfaceFit& fit, const Coded& x);

// An infinite F-value (exact fit) is written as the string "inf" and an
// undefined R^2 press as null.
nlohmann::json surface_to_json(const SurfaceFit& fit);
SurfaceFit surface_from_json(const nlohmann::json& value);

// worst of each figure over many fits
struct FigureSummary {
    int fits = 0;
    double worst_residual_rms = 0, worst_r2 = 0, worst_adjusted_r2 = 0;
    std::optional<double> worst_r2_press;  // over the fits that have one
    int press_undefined = 0;
    double worst_f = 0;
    int f_below_critical = 0;
};

FigureSummary summarise(const std::vector<FitFigures>& figures);

}  // namespace approxeffort
