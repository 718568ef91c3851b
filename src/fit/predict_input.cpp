// ============================================================================
// predict_input.cpp : factor point, number and model file for predict
// ============================================================================
#include "fit/predict_input.hpp"

#include <cmath>
#include <fstream>
#include <stdexcept>
#include <vector>

#include "common/text.hpp"

namespace approxeffort {

double parse_number(const std::string& text, const std::string& what) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value))
        throw std::runtime_error(what + " '" + text + "' is no number");
    return value;
}

Coded parse_point(const std::string& text) {
    std::vector<std::string> parts(1);
    for (char c : text) {
        if (c == ',') parts.emplace_back();
        else parts.back() += c;
    }
    if (parts.size() != 4)
        throw std::runtime_error("--point takes four factors x1,x2,x3,x4, got " + std::to_string(parts.size()));
    Coded x{};
    for (std::size_t k = 0; k < 4; ++k) x[k] = parse_number(parts[k], "factor x" + std::to_string(k + 1));
    return x;
}

nlohmann::json read_model_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read model file " + path + "; run make first");
    try {
        return nlohmann::json::parse(in);
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

FactorRange factor_range(const nlohmann::json& model) {
    std::string name;
    std::vector<Coded> stored;
    try {
        name = model.at("design").at("name").get<std::string>();
        stored = model.at("design").at("points").get<std::vector<Coded>>();

        // The json reader fills a Coded from the first four entries and drops the rest.
        for (const auto& point : model.at("design").at("points"))
            if (point.size() != std::tuple_size<Coded>::value)
                throw std::runtime_error("model design: a point holds " + std::to_string(point.size()) + " factors");
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(std::string("model design: ") + error.what());
    }
    const Design design = make_design(name);
    if (stored != design.points)
        throw std::runtime_error("model of design " + name + " holds other points than the design");
    return {name, design_reach(design)};
}

void require_in_range(const Coded& x, const FactorRange& range) {
    for (std::size_t k = 0; k < x.size(); ++k)
        if (!(std::fabs(x[k]) <= range.reach))
            throw std::runtime_error("factor x" + std::to_string(k + 1) + " = " + exact_number(x[k]) +
                                     " is outside the coded range " + exact_number(-range.reach) + " to " +
                                     exact_number(range.reach) + " of design " + range.design);
}

}  // namespace approxeffort
