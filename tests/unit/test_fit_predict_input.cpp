// ============================================================================
// test_fit_predict_input.cpp : tests of predict's point, number and model file
// ============================================================================
#include "test_support.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <string>

#include <gtest/gtest.h>

#include "fit/predict_input.hpp"

using namespace approxeffort;

namespace {

// the design part of a model file, as the fit writes it
nlohmann::json model_of(const std::string& name) {
    const Design design = make_design(name);
    return {{"design", {{"name", name}, {"points", design.points}, {"terms", term_names(design.terms)}}}};
}

Coded with_factor(std::size_t factor, double value) {
    Coded x{0.1, -0.2, 0.3, -0.4};
    x[factor] = value;
    return x;
}

}  // namespace

TEST(FitPredictInput, FourFactorsRead) {
    const Coded x = parse_point("0.5,-1,0,1e-1");
    EXPECT_DOUBLE_EQ(x[0], 0.5);
    EXPECT_DOUBLE_EQ(x[1], -1.0);
    EXPECT_DOUBLE_EQ(x[2], 0.0);
    EXPECT_DOUBLE_EQ(x[3], 0.1);
}

TEST(FitPredictInput, WrongFactorCountThrows) {
    expect_throw_with([] { parse_point("0.5,-1,0"); }, "got 3");
    expect_throw_with([] { parse_point("0.5,-1,0,1,0"); }, "got 5");
    expect_throw_with([] { parse_point(""); }, "x1");
}

TEST(FitPredictInput, FactorThatIsNoNumberThrows) {
    expect_throw_with([] { parse_point("0.5,-1,x,1"); }, "factor x3 'x'");
    expect_throw_with([] { parse_point("0.5,,0,1"); }, "factor x2 ''");
    expect_throw_with([] { parse_point("0.5,-1,0,1pF"); }, "factor x4 '1pF'");
    expect_throw_with([] { parse_point("nan,0,0,0"); }, "factor x1");
    expect_throw_with([] { parse_point("0,inf,0,0"); }, "factor x2");
}

TEST(FitPredictInput, SlewOrLoadThatIsNoNumberThrows) {
    EXPECT_DOUBLE_EQ(parse_number("0.0531329", "slew"), 0.0531329);
    expect_throw_with([] { parse_number("fast", "slew"); }, "slew 'fast'");
    expect_throw_with([] { parse_number("0.01 ", "load"); }, "load '0.01 '");
}

TEST(FitPredictInput, MissingModelFileThrows) {
    expect_throw_with([] { read_model_file("no/such/model.json"); }, "cannot read model file no/such/model.json");
}

TEST(FitPredictInput, GarbledModelFileThrows) {
    const std::string path = testing::TempDir() + "garbled_model.json";
    {
        std::ofstream out(path);
        out << "{\"cell\": \"sky130_fd_sc_hd__inv_1\", \"groups\": [";
    }
    expect_throw_with([&] { read_model_file(path); }, path);
    std::remove(path.c_str());
}

// ============================================================================
// factor range
// ============================================================================

TEST(FitPredictInput, RangeOfEveryDesign) {
    for (const std::string& name : design_names()) {
        const FactorRange range = factor_range(model_of(name));
        EXPECT_EQ(range.design, name);
        EXPECT_EQ(range.reach, name == "circumscribed" ? 2.0 : 1.0) << name;
    }
}

TEST(FitPredictInput, OnCubeRefusesJustPastEitherSideOfEveryFactor) {
    const FactorRange range = factor_range(model_of("on-cube"));
    for (std::size_t k = 0; k < 4; ++k) {
        const std::string factor = "factor x" + std::to_string(k + 1);
        expect_throw_with([&] { require_in_range(with_factor(k, 1.000001), range); },
                          factor + " = 1.000001 is outside the coded range -1 to 1 of design on-cube");
        expect_throw_with([&] { require_in_range(with_factor(k, -1.000001), range); },
                          factor + " = -1.000001 is outside the coded range -1 to 1 of design on-cube");
        expect_throw_with([&] { require_in_range(with_factor(k, std::nextafter(1.0, 2.0)), range); }, factor);
        expect_throw_with([&] { require_in_range(with_factor(k, std::nextafter(-1.0, -2.0)), range); }, factor);
    }
}

TEST(FitPredictInput, OnCubeTakesItsLimits) {
    const FactorRange range = factor_range(model_of("on-cube"));
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_NO_THROW(require_in_range(with_factor(k, 1.0), range)) << k;
        EXPECT_NO_THROW(require_in_range(with_factor(k, -1.0), range)) << k;
    }
    EXPECT_NO_THROW(require_in_range(Coded{1, -1, 1, -1}, range));
}

TEST(FitPredictInput, CircumscribedReachesTwo) {
    const FactorRange range = factor_range(model_of("circumscribed"));
    for (std::size_t k = 0; k < 4; ++k) {
        const std::string factor = "factor x" + std::to_string(k + 1);
        expect_throw_with([&] { require_in_range(with_factor(k, 2.000001), range); },
                          factor + " = 2.000001 is outside the coded range -2 to 2 of design circumscribed");
        expect_throw_with([&] { require_in_range(with_factor(k, -2.000001), range); },
                          factor + " = -2.000001 is outside the coded range -2 to 2 of design circumscribed");
        EXPECT_NO_THROW(require_in_range(with_factor(k, 2.0), range)) << k;
        EXPECT_NO_THROW(require_in_range(with_factor(k, -2.0), range)) << k;
    }

    // a point that only the circumscribed design spans
    const Coded between{1.5, 0, 0, 0};
    EXPECT_NO_THROW(require_in_range(between, range));
    expect_throw_with([&] { require_in_range(between, factor_range(model_of("inscribed"))); },
                      "factor x1 = 1.5 is outside the coded range -1 to 1 of design inscribed");
}

TEST(FitPredictInput, FactorThatIsNoNumberIsOutsideTheRange) {
    const FactorRange range = factor_range(model_of("full3"));
    expect_throw_with([&] { require_in_range(with_factor(2, std::nan("")), range); }, "factor x3 = nan");
    expect_throw_with(
        [&] { require_in_range(with_factor(0, -std::numeric_limits<double>::infinity()), range); }, "factor x1 = -inf");
}

TEST(FitPredictInput, ModelOfAnUnknownDesignThrows) {
    nlohmann::json model = model_of("on-cube");
    model["design"]["name"] = "box-behnken";
    expect_throw_with([&] { factor_range(model); }, "unknown design 'box-behnken'");
}

TEST(FitPredictInput, ModelWithoutADesignThrows) {
    expect_throw_with([] { factor_range(nlohmann::json::object()); }, "model design");
    nlohmann::json no_name = model_of("on-cube");
    no_name["design"].erase("name");
    expect_throw_with([&] { factor_range(no_name); }, "model design");
    nlohmann::json no_points = model_of("on-cube");
    no_points["design"].erase("points");
    expect_throw_with([&] { factor_range(no_points); }, "model design");
    nlohmann::json garbled = model_of("on-cube");
    garbled["design"]["points"][3] = "x";
    expect_throw_with([&] { factor_range(garbled); }, "model design");
    nlohmann::json five = model_of("on-cube");
    five["design"]["points"][7].push_back(0.0);
    expect_throw_with([&] { factor_range(five); }, "model design: a point holds 5 factors");
    nlohmann::json three = model_of("on-cube");
    three["design"]["points"][7].erase(3);
    expect_throw_with([&] { factor_range(three); }, "model design");
}

TEST(FitPredictInput, ModelWhosePointsAreNotItsDesignsThrows) {
    nlohmann::json model = model_of("circumscribed");
    model["design"]["name"] = "on-cube";
    expect_throw_with([&] { factor_range(model); }, "model of design on-cube holds other points than the design");
    nlohmann::json shorter = model_of("on-cube");
    shorter["design"]["points"].erase(24);
    expect_throw_with([&] { factor_range(shorter); }, "holds other points");
}
