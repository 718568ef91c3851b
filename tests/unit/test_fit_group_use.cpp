// ============================================================================
// test_fit_group_use.cpp : leaving out a group that misses its share
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>
#include <string>

#include "fit/index_points.hpp"

using namespace approxeffort;

namespace {

std::string message_of(double worst, bool listed) {
    try {
        interpolation_use("inv_1:A-Y:negative_unate", worst, listed);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(FitGroupUse, JustUnderShareIsWritten) {
    EXPECT_EQ(interpolation_use("g", 0.2999, false), GroupUse::write);
    EXPECT_EQ(interpolation_use("g", 0.30, false), GroupUse::write);
}

TEST(FitGroupUse, JustPastShareUnlistedThrows) {
    const std::string message = message_of(0.3001, false);
    EXPECT_NE(message.find("misses its interpolation share"), std::string::npos) << message;
    EXPECT_NE(message.find("0.300"), std::string::npos) << message;
}

TEST(FitGroupUse, JustPastShareListedIsLeftOut) {
    EXPECT_EQ(interpolation_use("g", 0.3001, true), GroupUse::leave_out);
}

TEST(FitGroupUse, ListedGroupThatMeetsShareThrows) {
    const std::string message = message_of(0.2999, true);
    EXPECT_NE(message.find("remove its row"), std::string::npos) << message;
}

TEST(FitGroupUse, OtherLimitIsHonoured) {
    EXPECT_EQ(interpolation_use("g", 0.28, false, interpolation_target + 0.02), GroupUse::write);
    EXPECT_THROW(interpolation_use("g", 0.2701, false, interpolation_target), std::runtime_error);
}

TEST(FitGroupUse, GarbledShareThrows) {
    EXPECT_THROW(interpolation_use("g", std::nan(""), false), std::runtime_error);
    EXPECT_THROW(interpolation_use("g", -0.1, false), std::runtime_error);
}

TEST(FitGroupUse, TargetSitsBelowShare) {
    EXPECT_LT(interpolation_target, interpolation_share);
    EXPECT_DOUBLE_EQ(interpolation_share, 0.30);
}
