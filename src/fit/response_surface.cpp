// ============================================================================
// response_surface.cpp : response surfaces over coded factors and fit figures
// ============================================================================
#include "fit/response_surface.hpp"

#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include <Eigen/Dense>

namespace approxeffort {

namespace {

// ============================================================================
// term sets by name
// ============================================================================

std::string term_set_name(Terms terms) {
    switch (terms) {
    case Terms::linear:
        return "linear";
    case Terms::interactions:
        return "interactions";
    case Terms::quadratic:
        return "quadratic";
    }
    throw std::runtime_error("term set " + std::to_string(static_cast<int>(terms)) + " has no name");
}

Terms term_set_from_name(const std::string& name) {
    for (Terms terms : {Terms::linear, Terms::interactions, Terms::quadratic})
        if (term_set_name(terms) == name)
            return terms;
    throw std::runtime_error("surface JSON: term set '" + name + "' is not linear, interactions or quadratic");
}

std::string point_text(const Coded& x) {
    std::ostringstream text;
    text << "(" << x[0] << ", " << x[1] << ", " << x[2] << ", " << x[3] << ")";
    return text.str();
}

// ============================================================================
// JSON fields
// ============================================================================

const nlohmann::json& member(const nlohmann::json& value, const std::string& key, const std::string& context) {
    if (!value.is_object())
        throw std::runtime_error("surface JSON: " + context + " is not an object");
    const auto found = value.find(key);
    if (found == value.end())
        throw std::runtime_error("surface JSON: " + context + " lacks key '" + key + "'");
    return *found;
}

double finite_number(const nlohmann::json& value, const std::string& key, const std::string& context) {
    if (!value.is_number())
        throw std::runtime_error("surface JSON: " + context + " '" + key + "' is not a number");
    const double number = value.get<double>();
    if (!std::isfinite(number))
        throw std::runtime_error("surface JSON: " + context + " '" + key + "' is not finite");
    return number;
}

double number_field(const nlohmann::json& value, const std::string& key, const std::string& context) {
    return finite_number(member(value, key, context), key, context);
}

int integer_field(const nlohmann::json& value, const std::string& key, const std::string& context) {
    const nlohmann::json& field = member(value, key, context);
    if (!field.is_number_integer())
        throw std::runtime_error("surface JSON: " + context + " '" + key + "' is not an integer");
    return field.get<int>();
}

std::string string_field(const nlohmann::json& value, const std::string& key, const std::string& context) {
    const nlohmann::json& field = member(value, key, context);
    if (!field.is_string())
        throw std::runtime_error("surface JSON: " + context + " '" + key + "' is not a string");
    return field.get<std::string>();
}

const nlohmann::json& array_field(const nlohmann::json& value, const std::string& key, const std::string& context) {
    const nlohmann::json& field = member(value, key, context);
    if (!field.is_array())
        throw std::runtime_error("surface JSON: " + context + " '" + key + "' is not an array");
    return field;
}

nlohmann::json figures_to_json(const FitFigures& figures) {
    nlohmann::json value = {{"runs", figures.runs},
                            {"terms", figures.terms},
                            {"residual_rms", figures.residual_rms},
                            {"r2", figures.r2},
                            {"adjusted_r2", figures.adjusted_r2},
                            {"r2_press", nullptr},
                            {"not_predictable", figures.not_predictable},
                            {"f_value", figures.f_value},
                            {"f_critical", figures.f_critical}};
    if (figures.r2_press)
        value["r2_press"] = *figures.r2_press;

    // JSON has no infinity, and nlohmann would write null.
    if (figures.f_value == std::numeric_limits<double>::infinity())
        value["f_value"] = "inf";
    return value;
}

FitFigures figures_from_json(const nlohmann::json& value) {
    const std::string context = "figures";
    FitFigures figures;
    figures.runs = integer_field(value, "runs", context);
    figures.terms = integer_field(value, "terms", context);
    if (figures.terms < 2 || figures.runs <= figures.terms)
        throw std::runtime_error("surface JSON: figures of " + std::to_string(figures.runs) + " runs and " +
                                 std::to_string(figures.terms) + " terms leave no residual degrees of freedom");
    figures.residual_rms = number_field(value, "residual_rms", context);
    figures.r2 = number_field(value, "r2", context);
    figures.adjusted_r2 = number_field(value, "adjusted_r2", context);

    const nlohmann::json& runs = array_field(value, "not_predictable", context);
    for (const nlohmann::json& run : runs) {
        if (!run.is_number_integer() || run.get<int>() < 0 || run.get<int>() >= figures.runs)
            throw std::runtime_error("surface JSON: figures 'not_predictable' holds " + run.dump() +
                                     ", which is not a run index");
        figures.not_predictable.push_back(run.get<int>());
    }

    const nlohmann::json& press = member(value, "r2_press", context);
    if (!press.is_null())
        figures.r2_press = finite_number(press, "r2_press", context);
    if (figures.r2_press.has_value() == !figures.not_predictable.empty())
        throw std::runtime_error("surface JSON: figures 'r2_press' must be null exactly when a run is not predictable");

    const nlohmann::json& f_value = member(value, "f_value", context);
    if (f_value.is_string() && f_value.get<std::string>() == "inf")
        figures.f_value = std::numeric_limits<double>::infinity();
    else
        figures.f_value = finite_number(f_value, "f_value", context);
    figures.f_critical = number_field(value, "f_critical", context);
    return figures;
}

}  // namespace

// ============================================================================
// fit and evaluation
// ============================================================================

SurfaceFit fit_surface(const std::string& design, Terms terms, const std::vector<Coded>& points,
                       const std::vector<double>& values) {
    const std::string prefix = "design " + design + ": ";
    if (points.size() != values.size())
        throw std::runtime_error(prefix + std::to_string(points.size()) + " points but " +
                                 std::to_string(values.size()) + " values");
    if (points.empty())
        throw std::runtime_error(prefix + "no points to fit");

    const std::vector<std::string> names = term_names(terms);
    const auto q = static_cast<Eigen::Index>(names.size());
    const auto n = static_cast<Eigen::Index>(points.size());

    // design matrix
    Eigen::MatrixXd X(n, q);
    Eigen::VectorXd y(n);
    for (Eigen::Index i = 0; i < n; ++i) {
        const auto run = static_cast<std::size_t>(i);
        for (double coordinate : points[run])
            if (!std::isfinite(coordinate))
                throw std::runtime_error(prefix + "point " + std::to_string(run) + " is not finite");
        if (!std::isfinite(values[run]))
            throw std::runtime_error(prefix + "value at point " + std::to_string(run) + " is not finite");

        const std::vector<double> row = term_row(terms, points[run]);
        if (static_cast<Eigen::Index>(row.size()) != q)
            throw std::runtime_error(prefix + "term row has " + std::to_string(row.size()) + " entries for " +
                                     std::to_string(q) + " terms");
        for (Eigen::Index j = 0; j < q; ++j)
            X(i, j) = row[static_cast<std::size_t>(j)];
        y(i) = values[run];
    }

    // The columns the pivoting places past the rank are the terms the design
    // cannot separate from the others.
    const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(X);
    if (qr.rank() < q) {
        std::string missing;
        for (Eigen::Index j = qr.rank(); j < q; ++j) {
            const auto column = static_cast<std::size_t>(qr.colsPermutation().indices()(j));
            missing += (missing.empty() ? "'" : ", '") + names[column] + "'";
        }
        throw std::runtime_error(prefix + "rank " + std::to_string(qr.rank()) + " is below the " + std::to_string(q) +
                                 " " + term_set_name(terms) + " terms, so these cannot be estimated: " + missing);
    }

    SurfaceFit fit;
    fit.design = design;
    fit.terms = terms;
    const Eigen::VectorXd coefficients = qr.solve(y);
    fit.coefficients.assign(coefficients.data(), coefficients.data() + coefficients.size());
    try {
        fit.figures = fit_figures(X, y);
    } catch (const std::invalid_argument& error) {
        throw std::runtime_error(prefix + error.what());
    }
    return fit;
}

double evaluate(const SurfaceFit& fit, const Coded& x) {
    for (double coordinate : x)
        if (!std::isfinite(coordinate))
            throw std::runtime_error("design " + fit.design + ": surface evaluated at a point that is not finite");

    const std::vector<double> row = term_row(fit.terms, x);
    if (row.size() != fit.coefficients.size())
        throw std::runtime_error("design " + fit.design + ": surface has " + std::to_string(fit.coefficients.size()) +
                                 " coefficients for " + std::to_string(row.size()) + " terms");

    double value = 0;
    for (std::size_t j = 0; j < row.size(); ++j)
        value += fit.coefficients[j] * row[j];
    if (!std::isfinite(value))
        throw std::runtime_error("design " + fit.design + ": surface at " + point_text(x) + " is not finite");
    return value;
}

// ============================================================================
// model file form
// ============================================================================

nlohmann::json surface_to_json(const SurfaceFit& fit) {
    return {{"design", fit.design},
            {"terms", term_set_name(fit.terms)},
            {"term_names", term_names(fit.terms)},
            {"coefficients", fit.coefficients},
            {"figures", figures_to_json(fit.figures)}};
}

SurfaceFit surface_from_json(const nlohmann::json& value) {
    const std::string context = "surface";
    SurfaceFit fit;
    fit.design = string_field(value, "design", context);
    fit.terms = term_set_from_name(string_field(value, "terms", context));
    const std::vector<std::string> names = term_names(fit.terms);

    // names
    const nlohmann::json& written = array_field(value, "term_names", context);
    if (written.size() != names.size())
        throw std::runtime_error("surface JSON: design " + fit.design + " lists " + std::to_string(written.size()) +
                                 " term names for the " + std::to_string(names.size()) + " " +
                                 term_set_name(fit.terms) + " terms");
    for (std::size_t j = 0; j < names.size(); ++j)
        if (!written[j].is_string() || written[j].get<std::string>() != names[j])
            throw std::runtime_error("surface JSON: design " + fit.design + " term " + std::to_string(j) + " is " +
                                     written[j].dump() + ", expected '" + names[j] + "'");

    // coefficients
    const nlohmann::json& coefficients = array_field(value, "coefficients", context);
    if (coefficients.size() != names.size())
        throw std::runtime_error("surface JSON: design " + fit.design + " has " +
                                 std::to_string(coefficients.size()) + " coefficients for " +
                                 std::to_string(names.size()) + " terms");
    for (std::size_t j = 0; j < coefficients.size(); ++j)
        fit.coefficients.push_back(finite_number(coefficients[j], names[j], "coefficient"));

    fit.figures = figures_from_json(member(value, "figures", context));
    if (fit.figures.terms != static_cast<int>(names.size()))
        throw std::runtime_error("surface JSON: design " + fit.design + " figures count " +
                                 std::to_string(fit.figures.terms) + " terms, the term set has " +
                                 std::to_string(names.size()));
    return fit;
}

// ============================================================================
// worst figures over many fits
// ============================================================================

FigureSummary summarise(const std::vector<FitFigures>& figures) {
    if (figures.empty())
        throw std::runtime_error("figure summary needs at least one fit");

    FigureSummary summary;
    for (std::size_t i = 0; i < figures.size(); ++i) {
        const FitFigures& fit = figures[i];
        const bool finite = std::isfinite(fit.residual_rms) && std::isfinite(fit.r2) &&
                            std::isfinite(fit.adjusted_r2) && std::isfinite(fit.f_critical) &&
                            !std::isnan(fit.f_value) && (!fit.r2_press || std::isfinite(*fit.r2_press));
        if (!finite)
            throw std::runtime_error("figure summary: fit " + std::to_string(i) + " has a figure that is NaN or infinite");

        const bool first = i == 0;
        if (first || fit.residual_rms > summary.worst_residual_rms)
            summary.worst_residual_rms = fit.residual_rms;
        if (first || fit.r2 < summary.worst_r2)
            summary.worst_r2 = fit.r2;
        if (first || fit.adjusted_r2 < summary.worst_adjusted_r2)
            summary.worst_adjusted_r2 = fit.adjusted_r2;
        if (first || fit.f_value < summary.worst_f)
            summary.worst_f = fit.f_value;

        if (!fit.r2_press)
            ++summary.press_undefined;
        else if (!summary.worst_r2_press || *fit.r2_press < *summary.worst_r2_press)
            summary.worst_r2_press = *fit.r2_press;

        if (fit.f_value < fit.f_critical)
            ++summary.f_below_critical;
    }
    summary.fits = static_cast<int>(figures.size());
    return summary;
}

}  // namespace approxeffort
