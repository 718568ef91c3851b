// ============================================================================
// test_doe_designs.cpp : tests of designs, terms and Latin-hypercube points
// ============================================================================
#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <Eigen/Dense>
#include <gtest/gtest.h>

#include "doe/designs.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

const Coded origin{0, 0, 0, 0};

double length(const Coded& x) { return coded_distance(x, origin); }

int centre_count(const Design& design) {
    return static_cast<int>(std::count(design.points.begin(), design.points.end(), origin));
}

// distance from the centre, rounded to 1e-9, against the number of points
std::map<long long, int> distance_counts(const Design& design) {
    std::map<long long, int> counts;
    for (const Coded& point : design.points) ++counts[std::llround(length(point) * 1e9)];
    return counts;
}

long long key(double distance) { return std::llround(distance * 1e9); }

Eigen::MatrixXd design_matrix(const Design& design) {
    const int terms = term_count(design.terms);
    Eigen::MatrixXd X(static_cast<Eigen::Index>(design.points.size()), terms);
    for (std::size_t i = 0; i < design.points.size(); ++i) {
        const std::vector<double> row = term_row(design.terms, design.points[i]);
        for (int j = 0; j < terms; ++j) X(static_cast<Eigen::Index>(i), j) = row[j];
    }
    return X;
}

bool is_axial(const Coded& x) {
    return std::count(x.begin(), x.end(), 0.0) == 3;
}

// stratum of each point on one axis
std::vector<int> strata(const std::vector<Coded>& points, int factor) {
    const int count = static_cast<int>(points.size());
    std::vector<int> result;
    for (const Coded& point : points)
        result.push_back(static_cast<int>(std::floor((point[factor] + 1.0) / 2.0 * count)));
    std::sort(result.begin(), result.end());
    return result;
}

// Kit-like thresholds with unequal magnitudes, so a swapped polarity shows.
FactorTable sample_table() {
    FactorTable table;
    table.vth_n = 0.42;
    table.vth_p = -0.58;
    table.range = 0.10;
    table.run = "sample";
    return table;
}

}  // namespace

// ----------------------------------------------------------------------------
// designs
// ----------------------------------------------------------------------------

TEST(DoeDesigns, NamesAndDefault) {
    const std::vector<std::string> expected{"full3", "full2", "axial", "circumscribed", "inscribed", "on-cube"};
    EXPECT_EQ(design_names(), expected);
    EXPECT_EQ(default_design, "on-cube");
    for (const std::string& name : design_names()) EXPECT_EQ(make_design(name).name, name);
}

TEST(DoeDesigns, PointCounts) {
    EXPECT_EQ(make_design("full3").points.size(), 81u);
    EXPECT_EQ(make_design("full2").points.size(), 16u);
    EXPECT_EQ(make_design("axial").points.size(), 9u);
    EXPECT_EQ(make_design("circumscribed").points.size(), 25u);
    EXPECT_EQ(make_design("inscribed").points.size(), 25u);
    EXPECT_EQ(make_design("on-cube").points.size(), 25u);
}

TEST(DoeDesigns, TermsOfEachDesign) {
    EXPECT_EQ(make_design("full3").terms, Terms::quadratic);
    EXPECT_EQ(make_design("full2").terms, Terms::interactions);
    EXPECT_EQ(make_design("axial").terms, Terms::linear);
    EXPECT_EQ(make_design("circumscribed").terms, Terms::quadratic);
    EXPECT_EQ(make_design("inscribed").terms, Terms::quadratic);
    EXPECT_EQ(make_design("on-cube").terms, Terms::quadratic);
}

TEST(DoeDesigns, CentreOnceAndFirst) {
    for (const std::string& name : design_names()) {
        const Design design = make_design(name);
        if (name == "full2") {
            EXPECT_EQ(centre_count(design), 0) << name;
        } else {
            EXPECT_EQ(centre_count(design), 1) << name;
            EXPECT_EQ(design.points.front(), origin) << name;
        }
    }
}

TEST(DoeDesigns, AxialOrderKeepsTheExistingDecks) {
    const std::vector<Coded> expected{{0, 0, 0, 0},  {1, 0, 0, 0}, {-1, 0, 0, 0}, {0, 1, 0, 0}, {0, -1, 0, 0},
                                      {0, 0, 1, 0},  {0, 0, -1, 0}, {0, 0, 0, 1}, {0, 0, 0, -1}};
    EXPECT_EQ(make_design("axial").points, expected);
}

TEST(DoeDesigns, AxialPointsFollowTheCentre) {
    for (const char* name : {"full3", "circumscribed", "inscribed", "on-cube"}) {
        const Design design = make_design(name);
        const double alpha = std::string(name) == "circumscribed" ? 2.0 : 1.0;
        for (int factor = 0; factor < 4; ++factor)
            for (int side = 0; side < 2; ++side) {
                Coded expected{0, 0, 0, 0};
                expected[factor] = side == 0 ? alpha : -alpha;
                EXPECT_EQ(design.points[1 + 2 * factor + side], expected) << name;
            }
        for (std::size_t i = 9; i < design.points.size(); ++i) EXPECT_FALSE(is_axial(design.points[i])) << name;
    }
}

TEST(DoeDesigns, Full3Distances) {
    const std::map<long long, int> expected{{key(0.0), 1}, {key(1.0), 8}, {key(std::sqrt(2.0)), 24},
                                            {key(std::sqrt(3.0)), 32}, {key(2.0), 16}};
    EXPECT_EQ(distance_counts(make_design("full3")), expected);
}

TEST(DoeDesigns, Full2Distances) {
    const std::map<long long, int> expected{{key(2.0), 16}};
    EXPECT_EQ(distance_counts(make_design("full2")), expected);
}

TEST(DoeDesigns, AxialDistances) {
    const std::map<long long, int> expected{{key(0.0), 1}, {key(1.0), 8}};
    EXPECT_EQ(distance_counts(make_design("axial")), expected);
}

TEST(DoeDesigns, CircumscribedDistances) {
    const Design design = make_design("circumscribed");
    const std::map<long long, int> expected{{key(0.0), 1}, {key(2.0), 24}};
    EXPECT_EQ(distance_counts(design), expected);
    for (std::size_t i = 1; i < 9; ++i) EXPECT_DOUBLE_EQ(length(design.points[i]), 2.0);
    for (std::size_t i = 9; i < 25; ++i) EXPECT_DOUBLE_EQ(length(design.points[i]), 2.0);
}

TEST(DoeDesigns, InscribedDistances) {
    const Design design = make_design("inscribed");
    const std::map<long long, int> expected{{key(0.0), 1}, {key(1.0), 24}};
    EXPECT_EQ(distance_counts(design), expected);
    for (std::size_t i = 9; i < 25; ++i)
        for (double value : design.points[i]) EXPECT_EQ(std::fabs(value), 0.5);
}

TEST(DoeDesigns, OnCubeDistances) {
    const Design design = make_design("on-cube");
    const std::map<long long, int> expected{{key(0.0), 1}, {key(1.0), 8}, {key(2.0), 16}};
    EXPECT_EQ(distance_counts(design), expected);
    for (std::size_t i = 1; i < 9; ++i) EXPECT_DOUBLE_EQ(length(design.points[i]), 1.0);
    for (std::size_t i = 9; i < 25; ++i) EXPECT_DOUBLE_EQ(length(design.points[i]), 2.0);
}

TEST(DoeDesigns, OnlyCircumscribedAxialPointsLeaveTheRange) {
    for (const std::string& name : design_names()) {
        const Design design = make_design(name);
        for (std::size_t i = 0; i < design.points.size(); ++i) {
            const bool outside = name == "circumscribed" && is_axial(design.points[i]);
            EXPECT_EQ(inside_range(design.points[i]), !outside) << name << " point " << i;
        }
    }
}

TEST(DoeDesigns, NoRepeatedPoint) {
    for (const std::string& name : design_names()) {
        std::vector<Coded> points = make_design(name).points;
        std::sort(points.begin(), points.end());
        EXPECT_EQ(std::adjacent_find(points.begin(), points.end()), points.end()) << name;
    }
}

TEST(DoeDesigns, FullRankWithResidualDegreesOfFreedom) {
    for (const std::string& name : design_names()) {
        const Design design = make_design(name);
        const Eigen::MatrixXd X = design_matrix(design);
        const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(X);
        EXPECT_EQ(qr.rank(), term_count(design.terms)) << name;
        EXPECT_GT(X.rows() - X.cols(), 0) << name;
    }
}

TEST(DoeDesigns, AxialDesignCannotCarryInteractions) {
    Design design = make_design("axial");
    design.terms = Terms::interactions;
    const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(design_matrix(design));
    EXPECT_EQ(qr.rank(), 5);
}

TEST(DoeDesigns, UnknownNameThrowsWithTheChoices) {
    expect_throw_with([] { make_design("full4"); }, "full4");
    for (const std::string& name : design_names()) expect_throw_with([] { make_design("box-behnken"); }, name);
    expect_throw_with([] { make_design(""); }, "choose one of full3, full2, axial, circumscribed, inscribed, on-cube");
    expect_throw_with([] { make_design("On-Cube"); }, "unknown design");
}

// ----------------------------------------------------------------------------
// reach and form
// ----------------------------------------------------------------------------

TEST(DoeDesigns, ReachOfEveryDesign) {
    const std::map<std::string, double> expected{{"full3", 1.0},         {"full2", 1.0},     {"axial", 1.0},
                                                 {"circumscribed", 2.0}, {"inscribed", 1.0}, {"on-cube", 1.0}};
    for (const std::string& name : design_names())
        EXPECT_EQ(design_reach(make_design(name)), expected.at(name)) << name;
}

TEST(DoeDesigns, ReachIsTheLargestMagnitudeInBothOrders) {
    const Coded low{0.5, 0, 0, 1.2};
    const Coded high{0, 0, -1.5, 0};
    EXPECT_EQ(design_reach(Design{"made", {low, high}, Terms::linear}), 1.5);
    EXPECT_EQ(design_reach(Design{"made", {high, low}, Terms::linear}), 1.5);
    EXPECT_EQ(design_reach(Design{"made", {Coded{0, 0.25, 0, 0}, Coded{0, -0.75, 0, 0}}, Terms::linear}), 0.75);
    EXPECT_EQ(design_reach(Design{"made", {Coded{0, -0.75, 0, 0}, Coded{0, 0.25, 0, 0}}, Terms::linear}), 0.75);
}

TEST(DoeDesigns, ReachOfAnEmptyOrGarbledDesignThrows) {
    expect_throw_with([] { design_reach(Design{"empty", {}, Terms::linear}); }, "design empty has no point");
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_throw_with([&] { design_reach(Design{"garbled", {Coded{0, 0, nan, 0}}, Terms::linear}); }, "non-finite");
}

TEST(DoeDesigns, FullFactorialLevels) {
    const std::map<std::string, int> expected{{"full3", 3},         {"full2", 2},     {"axial", 0},
                                              {"circumscribed", 0}, {"inscribed", 0}, {"on-cube", 0}};
    for (const std::string& name : design_names())
        EXPECT_EQ(full_factorial_levels(make_design(name)), expected.at(name)) << name;
}

TEST(DoeDesigns, FactorialWithAPointMissingOrRepeatedIsNone) {
    Design missing = make_design("full2");
    missing.points.pop_back();
    EXPECT_EQ(full_factorial_levels(missing), 0);
    Design repeated = make_design("full2");
    repeated.points.back() = repeated.points.front();
    EXPECT_EQ(full_factorial_levels(repeated), 0);
    Design uneven = make_design("full2");
    for (Coded& point : uneven.points) point[3] *= 2.0;
    EXPECT_EQ(full_factorial_levels(uneven), 0);
    EXPECT_EQ(full_factorial_levels(Design{"empty", {}, Terms::linear}), 0);
    Design garbled = make_design("full3");
    garbled.points[40][1] = std::numeric_limits<double>::infinity();
    expect_throw_with([&] { full_factorial_levels(garbled); }, "non-finite");
}

TEST(DoeDesigns, FormOfEveryDesign) {
    const std::map<std::string, std::string> expected{
        {"full3", "full factorial, 3 levels"},
        {"full2", "full factorial, 2 levels"},
        {"axial", "centre and axial points at 1"},
        {"circumscribed", "central composite, axial points at 2, cube at 1"},
        {"inscribed", "central composite, axial points at 1, cube at 0.5"},
        {"on-cube", "central composite, axial points at 1, cube at 1"}};
    for (const std::string& name : design_names()) EXPECT_EQ(describe_design(make_design(name)), expected.at(name));
}

TEST(DoeDesigns, DesignOfNoKnownFormThrows) {
    expect_throw_with([] { describe_design(Design{"odd", {Coded{0.3, 0.3, 0, 0}}, Terms::linear}); },
                      "design odd is neither a full factorial");
    Design repeated = make_design("on-cube");
    repeated.points.push_back(repeated.points[1]);
    expect_throw_with([&] { describe_design(repeated); }, "neither a full factorial");
    Design two_distances = make_design("axial");
    two_distances.points[1][0] = 2.0;
    expect_throw_with([&] { describe_design(two_distances); }, "neither a full factorial");
    Design garbled = make_design("on-cube");
    garbled.points[3][1] = std::numeric_limits<double>::quiet_NaN();
    expect_throw_with([&] { describe_design(garbled); }, "non-finite");
}

// ----------------------------------------------------------------------------
// terms
// ----------------------------------------------------------------------------

TEST(DoeTerms, CountsAndNames) {
    const std::vector<std::string> quadratic{"1",     "x1",    "x2",    "x3",    "x4",    "x1*x2", "x1*x3", "x1*x4",
                                             "x2*x3", "x2*x4", "x3*x4", "x1^2", "x2^2", "x3^2", "x4^2"};
    EXPECT_EQ(term_names(Terms::quadratic), quadratic);
    EXPECT_EQ(term_names(Terms::interactions), std::vector<std::string>(quadratic.begin(), quadratic.begin() + 11));
    EXPECT_EQ(term_names(Terms::linear), std::vector<std::string>(quadratic.begin(), quadratic.begin() + 5));
    EXPECT_EQ(term_count(Terms::linear), 5);
    EXPECT_EQ(term_count(Terms::interactions), 11);
    EXPECT_EQ(term_count(Terms::quadratic), 15);
}

TEST(DoeTerms, RowAtAPointWithUnequalFactors) {
    const Coded x{0.3, -0.7, 0.5, 1.1};
    const std::vector<double> expected{1.0,   0.3,   -0.7, 0.5,  1.1,  -0.21, 0.15, 0.33,
                                       -0.35, -0.77, 0.55, 0.09, 0.49, 0.25,  1.21};
    const std::vector<double> row = term_row(Terms::quadratic, x);
    ASSERT_EQ(row.size(), expected.size());
    const std::vector<std::string> names = term_names(Terms::quadratic);
    for (std::size_t i = 0; i < row.size(); ++i) EXPECT_NEAR(row[i], expected[i], 1e-15) << names[i];

    const std::vector<double> linear = term_row(Terms::linear, x);
    EXPECT_EQ(linear, std::vector<double>(row.begin(), row.begin() + 5));
    const std::vector<double> interactions = term_row(Terms::interactions, x);
    EXPECT_EQ(interactions, std::vector<double>(row.begin(), row.begin() + 11));
}

TEST(DoeTerms, NonFiniteFactorThrows) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    expect_throw_with([nan] { term_row(Terms::linear, Coded{0, 0, nan, 0}); }, "non-finite");
    expect_throw_with([inf] { term_row(Terms::quadratic, Coded{0, 0, 0, -inf}); }, "non-finite");
}

TEST(DoeTerms, InsideRangeAtItsLimit) {
    EXPECT_TRUE(inside_range(Coded{1.0, -1.0, 0.0, 0.5}));
    EXPECT_TRUE(inside_range(Coded{1.0 + 0.5e-12, 0, 0, 0}));
    EXPECT_FALSE(inside_range(Coded{1.0 + 2e-12, 0, 0, 0}));
    EXPECT_FALSE(inside_range(Coded{0, 0, 0, -1.0 - 2e-12}));
    EXPECT_FALSE(inside_range(Coded{0, 0, std::numeric_limits<double>::quiet_NaN(), 0}));
}

// ----------------------------------------------------------------------------
// factor values
// ----------------------------------------------------------------------------

TEST(DoeFactorValues, CentreIsNominal) {
    const FactorValues values = factor_values(sample_table(), origin);
    EXPECT_EQ(values.delvto_n_v, 0.0);
    EXPECT_EQ(values.delvto_p_v, 0.0);
    EXPECT_EQ(values.mulu0_n, 1.0);
    EXPECT_EQ(values.mulu0_p, 1.0);
}

TEST(DoeFactorValues, X1RaisesTheNfetThreshold) {
    const FactorValues values = factor_values(sample_table(), Coded{1, 0, 0, 0});
    EXPECT_NEAR(values.delvto_n_v, 0.042, 1e-15);
    EXPECT_EQ(values.delvto_p_v, 0.0);
    EXPECT_EQ(values.mulu0_n, 1.0);
    EXPECT_EQ(values.mulu0_p, 1.0);
}

TEST(DoeFactorValues, X2ShiftsThePfetNegative) {
    const FactorValues values = factor_values(sample_table(), Coded{0, 1, 0, 0});
    EXPECT_EQ(values.delvto_n_v, 0.0);
    EXPECT_NEAR(values.delvto_p_v, -0.058, 1e-15);
    EXPECT_EQ(values.mulu0_n, 1.0);
    EXPECT_EQ(values.mulu0_p, 1.0);

    EXPECT_NEAR(factor_values(sample_table(), Coded{0, -1, 0, 0}).delvto_p_v, 0.058, 1e-15);
}

TEST(DoeFactorValues, X3LowersNfetMobility) {
    const FactorValues values = factor_values(sample_table(), Coded{0, 0, 1, 0});
    EXPECT_EQ(values.delvto_n_v, 0.0);
    EXPECT_EQ(values.delvto_p_v, 0.0);
    EXPECT_NEAR(values.mulu0_n, 0.9, 1e-15);
    EXPECT_EQ(values.mulu0_p, 1.0);
}

TEST(DoeFactorValues, X4AtMinusOneRaisesPfetMobility) {
    const FactorValues values = factor_values(sample_table(), Coded{0, 0, 0, -1});
    EXPECT_EQ(values.delvto_n_v, 0.0);
    EXPECT_EQ(values.delvto_p_v, 0.0);
    EXPECT_EQ(values.mulu0_n, 1.0);
    EXPECT_NEAR(values.mulu0_p, 1.1, 1e-15);
}

TEST(DoeFactorValues, CircumscribedAxialReachesTwentyPercent) {
    const FactorValues values = factor_values(sample_table(), Coded{2, 0, -2, 0});
    EXPECT_NEAR(values.delvto_n_v, 0.084, 1e-15);
    EXPECT_NEAR(values.mulu0_n, 1.2, 1e-15);
}

TEST(DoeFactorValues, GarbledInputThrows) {
    FactorTable unmeasured = sample_table();
    unmeasured.vth_n = 0.0;
    expect_throw_with([&] { factor_values(unmeasured, origin); }, "Vth,n > 0");

    FactorTable wrong_sign = sample_table();
    wrong_sign.vth_p = 0.58;
    expect_throw_with([&] { factor_values(wrong_sign, origin); }, "Vth,p < 0");

    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_throw_with([nan] { factor_values(sample_table(), Coded{0, nan, 0, 0}); }, "non-finite");
}

// ----------------------------------------------------------------------------
// Latin hypercube
// ----------------------------------------------------------------------------

TEST(DoeLatinHypercube, OnePointPerStratumOnEveryAxis) {
    for (int count : {1, 2, 8, 13}) {
        const std::vector<Coded> points = latin_hypercube(count, 7, {}, 0.0);
        ASSERT_EQ(static_cast<int>(points.size()), count);
        std::vector<int> expected(static_cast<std::size_t>(count));
        for (int i = 0; i < count; ++i) expected[i] = i;
        for (int factor = 0; factor < 4; ++factor) EXPECT_EQ(strata(points, factor), expected) << count;
        for (const Coded& point : points)
            for (double value : point) {
                EXPECT_GE(value, -1.0);
                EXPECT_LE(value, 1.0);
            }
    }
}

TEST(DoeLatinHypercube, SameSeedSamePoints) {
    EXPECT_EQ(latin_hypercube(8, 2024, {}, 0.3), latin_hypercube(8, 2024, {}, 0.3));
    EXPECT_NE(latin_hypercube(8, 2024, {}, 0.3), latin_hypercube(8, 2025, {}, 0.3));
}

// Pinned so that a change of generator, draw order or uniform derivation shows.
TEST(DoeLatinHypercube, SeedGivesPinnedPoints) {
    const std::vector<Coded> expected{
        {-0.82289523977564638, 0.044546566602750692, 0.28931958971001603, 0.29499978121673398},
        {0.55619812063899232, 0.4889768235634333, 0.83012786604100186, 0.83344207080329369},
        {-0.32920379961221202, -0.64384636813097829, -0.96712238142751994, -0.71546042761590534}};
    EXPECT_EQ(latin_hypercube(3, 2024, {}, 0.0), expected);
}

TEST(DoeLatinHypercube, AvoidsTheDesignPoints) {
    const std::vector<Coded> avoid = make_design("on-cube").points;

    // the first draw of this seed comes within 0.4
    const std::vector<Coded> plain = latin_hypercube(8, 11, {}, 0.0);
    double nearest = 1e9;
    for (const Coded& point : plain)
        for (const Coded& other : avoid) nearest = std::min(nearest, coded_distance(point, other));
    ASSERT_LT(nearest, 0.4);

    const std::vector<Coded> points = latin_hypercube(8, 11, avoid, 0.4);
    ASSERT_EQ(points.size(), 8u);
    for (const Coded& point : points) {
        for (const Coded& other : avoid) EXPECT_GE(coded_distance(point, other), 0.4);
        for (const Coded& other : points)
            if (&other != &point) {
                EXPECT_GE(coded_distance(point, other), 0.4);
            }
    }
}

TEST(DoeLatinHypercube, PlantedPointForcesARedraw) {
    const std::vector<Coded> first = latin_hypercube(4, 99, {}, 0.0);
    const std::vector<Coded> redrawn = latin_hypercube(4, 99, {first[2]}, 0.1);
    EXPECT_NE(redrawn, first);
    for (const Coded& point : redrawn) EXPECT_GE(coded_distance(point, first[2]), 0.1);
}

TEST(DoeLatinHypercube, DistanceLimitIsExclusive) {
    const std::vector<Coded> first = latin_hypercube(1, 5, {}, 0.0);
    const Coded planted{first[0][0] + 0.3, first[0][1] - 0.2, first[0][2], first[0][3]};
    const double gap = coded_distance(first[0], planted);

    // at exactly the gap the first draw is kept, one ulp more forces a redraw
    EXPECT_EQ(latin_hypercube(1, 5, {planted}, gap), first);
    const double past = std::nextafter(gap, 2.0 * gap);
    const std::vector<Coded> redrawn = latin_hypercube(1, 5, {planted}, past);
    EXPECT_NE(redrawn, first);
    EXPECT_GE(coded_distance(redrawn[0], planted), past);
}

TEST(DoeLatinHypercube, ImpossibleRequestThrows) {
    expect_throw_with([] { latin_hypercube(8, 1, {}, 10.0); }, "1001 draws");
    expect_throw_with([] { latin_hypercube(1, 1, {origin}, 10.0); }, "avoided");
}

TEST(DoeLatinHypercube, GarbledRequestThrows) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_throw_with([] { latin_hypercube(0, 1, {}, 0.0); }, "1 or more points");
    expect_throw_with([] { latin_hypercube(-3, 1, {}, 0.0); }, "1 or more points");
    expect_throw_with([] { latin_hypercube(4, 1, {}, -0.1); }, "minimum distance");
    expect_throw_with([nan] { latin_hypercube(4, 1, {}, nan); }, "minimum distance");
    expect_throw_with([nan] { latin_hypercube(4, 1, {Coded{0, 0, nan, 0}}, 0.1); }, "non-finite");
}
