// ============================================================================
// test_fit_predict_input.cpp : tests of predict's point, number and model file
// ============================================================================
#include "test_support.hpp"

#include <cstdio>
#include <fstream>
#include <string>

#include <gtest/gtest.h>

#include "fit/predict_input.hpp"

using namespace approxeffort;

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
