// ============================================================================
// test_check_group_use_figures.cpp : tests of a group's figures against limits
// ============================================================================
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "check/group_use.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

const std::string group = "a21oi_1:A1-Y:negative_unate";

// every figure inside its limit
GroupFigures passing() {
    GroupFigures figures;
    figures.interpolation_share = 0.21;
    figures.shift_share = 0.18;
    figures.shift_threshold = 0.26;
    figures.unseen_share = 0.64;
    return figures;
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// The miss text names this figure and no other.
void expect_only(const std::string& misses, const std::string& named) {
    for (const char* part : {"interpolation", "shift check", "unseen points"})
        EXPECT_EQ(holds(misses, part), named == part) << part << " in: " << misses;
}

}  // namespace

// ============================================================================
// each figure on its own
// ============================================================================

TEST(FitGroupFigures, PassingFiguresAreWritten) {
    EXPECT_EQ(group_misses(passing()), "");
    EXPECT_EQ(group_use(group, passing(), false), GroupUse::write);
}

TEST(FitGroupFigures, InterpolationAtLimitPasses) {
    GroupFigures figures = passing();
    figures.interpolation_share = 0.2999;
    EXPECT_EQ(group_misses(figures), "");
    figures.interpolation_share = 0.30;
    EXPECT_EQ(group_misses(figures), "");
}

TEST(FitGroupFigures, InterpolationJustPastMissesAlone) {
    GroupFigures figures = passing();
    figures.interpolation_share = 0.3001;
    const std::string misses = group_misses(figures);
    expect_only(misses, "interpolation");
    EXPECT_TRUE(holds(misses, "0.300")) << misses;
}

TEST(FitGroupFigures, InterpolationOtherLimitIsHonoured) {
    GroupFigures figures = passing();
    figures.interpolation_share = 0.2701;
    expect_only(group_misses(figures, 0.27), "interpolation");
    figures.interpolation_share = 0.2699;
    EXPECT_EQ(group_misses(figures, 0.27), "");
}

TEST(FitGroupFigures, ShiftJustInsideThresholdPasses) {
    GroupFigures figures = passing();
    figures.shift_share = 0.2599;
    EXPECT_EQ(group_misses(figures), "");
}

TEST(FitGroupFigures, ShiftJustPastThresholdMissesAlone) {
    GroupFigures figures = passing();
    figures.shift_share = 0.2601;
    const std::string misses = group_misses(figures);
    expect_only(misses, "shift check");
    EXPECT_TRUE(holds(misses, "0.260")) << misses;
}

TEST(FitGroupFigures, ShiftComparedWithItsOwnThreshold) {
    // The same share passes a larger threshold and misses a smaller one.
    GroupFigures figures = passing();
    figures.shift_share = 0.31;
    figures.shift_threshold = 0.32;
    EXPECT_EQ(group_misses(figures), "");
    figures.shift_threshold = 0.30;
    expect_only(group_misses(figures), "shift check");
}

TEST(FitGroupFigures, UnseenJustInsidePasses) {
    GroupFigures figures = passing();
    figures.unseen_share = 0.9999;
    EXPECT_EQ(group_misses(figures), "");
    figures.unseen_share = 1.0;
    EXPECT_EQ(group_misses(figures), "");
}

TEST(FitGroupFigures, UnseenJustPastMissesAlone) {
    GroupFigures figures = passing();
    figures.unseen_share = 1.0001;
    expect_only(group_misses(figures), "unseen points");
}

// ============================================================================
// pending list
// ============================================================================

TEST(FitGroupFigures, ListedMissIsLeftOut) {
    GroupFigures figures = passing();
    figures.unseen_share = 1.0001;
    EXPECT_EQ(group_use(group, figures, true), GroupUse::leave_out);
}

TEST(FitGroupFigures, UnlistedMissThrowsNamingFigure) {
    const std::vector<std::pair<std::function<void(GroupFigures&)>, std::string>> cases = {
        {[](GroupFigures& f) { f.interpolation_share = 0.3001; }, "interpolation"},
        {[](GroupFigures& f) { f.shift_share = 0.2601; }, "shift check"},
        {[](GroupFigures& f) { f.unseen_share = 1.0001; }, "unseen points"}};
    for (const auto& [change, named] : cases) {
        GroupFigures figures = passing();
        change(figures);
        const std::string message = message_of([&] { group_use(group, figures, false); });
        EXPECT_TRUE(holds(message, group)) << message;
        EXPECT_TRUE(holds(message, named)) << message;
        EXPECT_TRUE(holds(message, "signoff/pending")) << message;
    }
}

TEST(FitGroupFigures, ListedGroupMeetingEveryLimitThrows) {
    const std::string message = message_of([] { group_use(group, passing(), true); });
    EXPECT_TRUE(holds(message, group)) << message;
    EXPECT_TRUE(holds(message, "remove its row")) << message;
}

TEST(FitGroupFigures, TwoMissesNamedTogether) {
    GroupFigures figures = passing();
    figures.interpolation_share = 0.3001;
    figures.unseen_share = 1.0001;
    const std::string misses = group_misses(figures);
    EXPECT_TRUE(holds(misses, "interpolation")) << misses;
    EXPECT_TRUE(holds(misses, "unseen points")) << misses;
    EXPECT_FALSE(holds(misses, "shift check")) << misses;

    const std::string message = message_of([&] { group_use(group, figures, false); });
    EXPECT_TRUE(holds(message, "interpolation")) << message;
    EXPECT_TRUE(holds(message, "unseen points")) << message;
    EXPECT_EQ(group_use(group, figures, true), GroupUse::leave_out);
}

// ============================================================================
// garbled figures
// ============================================================================

TEST(FitGroupFigures, FigureThatIsNoNumberOrNegativeThrows) {
    const std::vector<std::pair<double GroupFigures::*, std::string>> fields = {
        {&GroupFigures::interpolation_share, "interpolation share"},
        {&GroupFigures::shift_share, "shift check share"},
        {&GroupFigures::shift_threshold, "shift check threshold"},
        {&GroupFigures::unseen_share, "unseen-point share"}};
    for (const auto& [field, named] : fields)
        for (double value : {std::nan(""), -0.01, std::numeric_limits<double>::infinity()}) {
            GroupFigures figures = passing();
            figures.*field = value;
            expect_throw_with([&] { group_misses(figures); }, named);
            expect_throw_with([&] { group_use(group, figures, false); }, named);
            expect_throw_with([&] { group_use(group, figures, true); }, named);
        }
}

TEST(FitGroupFigures, UnsetThresholdThrows) {
    GroupFigures figures = passing();
    figures.shift_threshold = 0.0;
    expect_throw_with([&] { group_misses(figures); }, "shift check threshold");
    expect_throw_with([&] { group_use(group, GroupFigures{}, false); }, "shift check threshold");
}

TEST(FitGroupFigures, GarbledLimitThrows) {
    for (double limit : {std::nan(""), 0.0, -0.3})
        expect_throw_with([&] { group_misses(passing(), limit); }, "interpolation limit");
}

TEST(FitGroupFigures, TargetSitsBelowShare) {
    EXPECT_LT(interpolation_target, interpolation_share);
    EXPECT_DOUBLE_EQ(interpolation_share, 0.30);
}
