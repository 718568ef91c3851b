// ============================================================================
// test_fit_shift_interpolation.cpp : tests of the monotone cubic shift interpolation
// ============================================================================
#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "fit/shift_interpolation.hpp"

using namespace approxeffort;

namespace {

// The action must throw an invalid_argument whose message holds part.
void expect_invalid_with(const std::function<void()>& action, const std::string& part) {
    try {
        action();
        FAIL() << "expected an exception naming '" << part << "'";
    } catch (const std::invalid_argument& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

// ============================================================================
// sample data
// ============================================================================

const std::vector<double> uneven_axis{0.01, 0.05, 0.2, 0.9, 1.5};

// Shift table with every value different, bending more along slews than
// along loads.
const Grid three_by_four{{0.01, 0.2, 1.5}, {0.0005, 0.004, 0.012, 0.05}};
const Table2 shift_table{three_by_four,
                         {{-0.0040, -0.0046, -0.0058, -0.0093},
                          {-0.0120, -0.0131, -0.0149, -0.0197},
                          {-0.0510, -0.0522, -0.0547, -0.0610}}};

double between(const std::vector<double>& axis, std::size_t low, double fraction) {
    return axis[low] + fraction * (axis[low + 1] - axis[low]);
}

// monotone cubic along loads in every slew row, then along the slews
double loads_then_slews(const Table2& table, double slew_ns, double load_pf) {
    std::vector<double> column;
    for (const auto& row : table.values)
        column.push_back(monotone_cubic(table.grid.loads_pf, row, load_pf));
    return monotone_cubic(table.grid.slews_ns, column, slew_ns);
}

// the same in the other order, which a nonlinear interpolation does not match
double slews_then_loads(const Table2& table, double slew_ns, double load_pf) {
    std::vector<double> row;
    for (std::size_t l = 0; l < table.grid.loads_pf.size(); ++l) {
        std::vector<double> column;
        for (const auto& values : table.values)
            column.push_back(values[l]);
        row.push_back(monotone_cubic(table.grid.slews_ns, column, slew_ns));
    }
    return monotone_cubic(table.grid.loads_pf, row, load_pf);
}

}  // namespace

// ============================================================================
// nodes and lines
// ============================================================================

TEST(FitShiftInterpolation, NodeValuesAreReturnedExactly) {
    const std::vector<double> values{0.7, -0.2, 0.4, 0.45, -1.3};
    for (std::size_t i = 0; i < uneven_axis.size(); ++i)
        EXPECT_EQ(monotone_cubic(uneven_axis, values, uneven_axis[i]), values[i]) << i;

    for (std::size_t s = 0; s < 3; ++s)
        for (std::size_t l = 0; l < 4; ++l)
            EXPECT_EQ(shift_at(shift_table, three_by_four.slews_ns[s], three_by_four.loads_pf[l]),
                      shift_table.values[s][l])
                << s << ", " << l;
}

TEST(FitShiftInterpolation, LinearDataIsReproduced) {
    std::vector<double> values;
    for (double x : uneven_axis)
        values.push_back(0.3 - 0.7 * x);

    for (double slope : monotone_slopes(uneven_axis, values))
        EXPECT_NEAR(slope, -0.7, 1e-13);
    for (int i = 0; i <= 300; ++i) {
        const double x = 0.01 + 1.49 * i / 300.0;
        EXPECT_NEAR(monotone_cubic(uneven_axis, values, x), 0.3 - 0.7 * x, 1e-14) << x;
    }
}

TEST(FitShiftInterpolation, TableLinearInSlewAndLoadIsReproduced) {
    const auto plane = [](double slew, double load) { return -0.002 - 0.03 * slew + 0.4 * load - 0.9 * slew * load; };
    Table2 table{three_by_four, {}};
    for (double slew : three_by_four.slews_ns) {
        std::vector<double> row;
        for (double load : three_by_four.loads_pf)
            row.push_back(plane(slew, load));
        table.values.push_back(row);
    }

    // first cell, a middle cell and the last interval of both axes
    for (const auto& [slew, load] : {std::pair{0.067, 0.002775}, std::pair{0.59, 0.0092}, std::pair{1.24, 0.0424}}) {
        EXPECT_NEAR(shift_at(table, slew, load), plane(slew, load), 1e-15) << slew << ", " << load;
        EXPECT_NEAR(shift_at(table, slew, load), table.at(slew, load), 1e-15) << slew << ", " << load;
    }
}

TEST(FitShiftInterpolation, TwoPointAxisGivesTheLine) {
    const std::vector<double> axis{0.2, 0.7}, values{3.0, -1.0};
    const std::vector<double> slopes = monotone_slopes(axis, values);
    ASSERT_EQ(slopes.size(), 2u);
    EXPECT_NEAR(slopes[0], -8.0, 1e-12);
    EXPECT_NEAR(slopes[1], -8.0, 1e-12);
    for (double x : {0.2, 0.3, 0.45, 0.61, 0.7})
        EXPECT_NEAR(monotone_cubic(axis, values, x), 3.0 - 8.0 * (x - 0.2), 1e-14) << x;
}

// ============================================================================
// shape
// ============================================================================

TEST(FitShiftInterpolation, MonotoneDataGivesMonotoneResult) {
    // a flat stretch, then a steep rise, on uneven spacing
    const std::vector<double> axis{0.0, 0.1, 0.5, 0.6, 2.0, 2.2};
    const std::vector<double> rising{0.0, 0.02, 0.02, 0.9, 1.0, 3.0};
    std::vector<double> falling;
    for (double value : rising)
        falling.push_back(-value);

    // fine scan, with rounding slack on the flat stretch
    double last_rising = monotone_cubic(axis, rising, 0.0);
    double last_falling = monotone_cubic(axis, falling, 0.0);
    for (int i = 1; i <= 2200; ++i) {
        const double x = std::min(2.2, i * 0.001);
        const double up = monotone_cubic(axis, rising, x);
        const double down = monotone_cubic(axis, falling, x);
        EXPECT_GE(up, last_rising - 1e-15) << x;
        EXPECT_LE(down, last_falling + 1e-15) << x;
        last_rising = up;
        last_falling = down;
    }

    // flat stretch stays flat
    for (double x : {0.15, 0.3, 0.45})
        EXPECT_NEAR(monotone_cubic(axis, rising, x), 0.02, 1e-15) << x;
}

TEST(FitShiftInterpolation, LocalExtremumGetsZeroSlope) {
    // peak at the second point, a flat last segment
    const std::vector<double> axis{0.0, 1.0, 2.5, 3.0};
    const std::vector<double> values{1.0, 3.0, 2.0, 2.0};
    const std::vector<double> slopes = monotone_slopes(axis, values);
    EXPECT_EQ(slopes[1], 0.0);
    EXPECT_EQ(slopes[2], 0.0);
    EXPECT_EQ(slopes[3], 0.0);

    for (int i = 0; i <= 300; ++i)
        EXPECT_LE(monotone_cubic(axis, values, i * 0.01), 3.0) << i * 0.01;

    // a trough in the other order
    const std::vector<double> trough{3.0, 1.0, 2.0, 2.5};
    EXPECT_EQ(monotone_slopes(axis, trough)[1], 0.0);
}

TEST(FitShiftInterpolation, HandHermiteValueOnUnevenAxis) {
    const std::vector<double> axis{0.1, 0.3, 0.8, 1.0};
    const std::vector<double> values{1.0, 1.6, 2.1, 4.0};

    // widths 0.2, 0.5, 0.2 and secants 3, 1, 9.5
    const double h0 = 0.2, h1 = 0.5, h2 = 0.2;
    const double d0 = 3.0, d1 = 1.0, d2 = 9.5;

    // weighted harmonic means inside, end secants at the ends
    const double m0 = d0;
    const double m1 = ((2 * h1 + h0) + (h1 + 2 * h0)) / ((2 * h1 + h0) / d0 + (h1 + 2 * h0) / d1);
    const double m2 = ((2 * h2 + h1) + (h2 + 2 * h1)) / ((2 * h2 + h1) / d1 + (h2 + 2 * h1) / d2);
    const double m3 = d2;

    const std::vector<double> slopes = monotone_slopes(axis, values);
    ASSERT_EQ(slopes.size(), 4u);
    EXPECT_NEAR(slopes[0], m0, 1e-12);
    EXPECT_NEAR(slopes[1], m1, 1e-12);
    EXPECT_NEAR(slopes[2], m2, 1e-12);
    EXPECT_NEAR(slopes[3], m3, 1e-12);

    // Hermite basis at 0.3 of the way along the middle segment (x = 0.45)
    // and 0.6 of the way along the last (x = 0.92)
    const auto hermite = [](double t, double h, double y0, double y1, double s0, double s1) {
        return (2 * t * t * t - 3 * t * t + 1) * y0 + (t * t * t - 2 * t * t + t) * h * s0 +
               (-2 * t * t * t + 3 * t * t) * y1 + (t * t * t - t * t) * h * s1;
    };
    const double middle = hermite(0.3, h1, 1.6, 2.1, m1, m2);
    EXPECT_NEAR(monotone_cubic(axis, values, 0.45), middle, 1e-14);
    EXPECT_GT(std::fabs(middle - 1.75), 0.01);  // the chord gives 1.75

    const double last = hermite(0.6, h2, 2.1, 4.0, m2, m3);
    EXPECT_NEAR(monotone_cubic(axis, values, 0.92), last, 1e-14);
    EXPECT_GT(std::fabs(last - 3.24), 0.01);  // the chord gives 3.24
}

// ============================================================================
// end slopes
// ============================================================================

namespace {

// end slope from the end secant and its neighbour by the usual three-point
// rule, unlimited
double three_point(double h_end, double h_next, double d_end, double d_next) {
    return ((2 * h_end + h_next) * d_end - h_end * d_next) / (h_end + h_next);
}

}  // namespace

TEST(FitShiftInterpolation, EndSlopeIsEndSecantAtFirstPoint) {
    // secants 2, 0.5, 1.5 and 1, where the three-point rule gives 3
    const std::vector<double> axis{0.0, 0.4, 0.6, 1.0, 1.8};
    const std::vector<double> values{1.0, 1.8, 1.9, 2.5, 3.3};
    const double d0 = 2.0, d1 = 0.5;
    ASSERT_GT(std::fabs(three_point(0.4, 0.2, d0, d1) - d0), 0.1);

    EXPECT_NEAR(monotone_slopes(axis, values)[0], d0, 1e-13);

    // the same data falling
    std::vector<double> falling;
    for (double value : values)
        falling.push_back(-value);
    EXPECT_NEAR(monotone_slopes(axis, falling)[0], -d0, 1e-13);
}

TEST(FitShiftInterpolation, EndSlopeIsEndSecantAtLastPoint) {
    // secants 2, 0.5, 1.5 and 1, where the three-point rule gives 2/3
    const std::vector<double> axis{0.0, 0.4, 0.6, 1.0, 1.8};
    const std::vector<double> values{1.0, 1.8, 1.9, 2.5, 3.3};
    const double d3 = 1.0, d2 = 1.5;
    ASSERT_GT(std::fabs(three_point(0.8, 0.4, d3, d2) - d3), 0.1);

    EXPECT_NEAR(monotone_slopes(axis, values)[4], d3, 1e-13);

    // The mirrored data puts the same segment first, with its slope negated.
    std::vector<double> mirrored_axis, mirrored_values;
    for (std::size_t i = axis.size(); i-- > 0;) {
        mirrored_axis.push_back(-axis[i]);
        mirrored_values.push_back(values[i]);
    }
    EXPECT_NEAR(monotone_slopes(mirrored_axis, mirrored_values)[0], -d3, 1e-13);
}

TEST(FitShiftInterpolation, EndSlopeIsEndSecantNextToSteepOrTurningSecant) {
    // Secants 1, 4, -3 and 0.2. The three-point rule would have set the first
    // slope to zero against its steeper neighbour, and limited the last to
    // three secants against a neighbour of the other sign.
    const std::vector<double> axis{0.0, 1.0, 2.0, 3.0, 4.0};
    const std::vector<double> values{0.0, 1.0, 5.0, 2.0, 2.2};
    ASSERT_LT(three_point(1.0, 1.0, 1.0, 4.0), 0.0);
    ASSERT_GT(std::fabs(three_point(1.0, 1.0, 0.2, -3.0)), std::fabs(3 * 0.2));

    const std::vector<double> slopes = monotone_slopes(axis, values);
    EXPECT_NEAR(slopes[0], 1.0, 1e-13);
    EXPECT_NEAR(slopes[4], 0.2, 1e-13);
}

TEST(FitShiftInterpolation, FlatEndSegmentStaysFlat) {
    const std::vector<double> axis{0.0, 0.5, 0.7, 1.4};
    const std::vector<double> values{2.0, 2.0, 3.0, 3.0};
    const std::vector<double> slopes = monotone_slopes(axis, values);
    EXPECT_EQ(slopes[0], 0.0);
    EXPECT_EQ(slopes[3], 0.0);
    for (double x : {0.1, 0.25, 0.45})
        EXPECT_EQ(monotone_cubic(axis, values, x), 2.0) << x;
    for (double x : {0.8, 1.05, 1.35})
        EXPECT_EQ(monotone_cubic(axis, values, x), 3.0) << x;
}

TEST(FitShiftInterpolation, MonotoneDataStaysMonotoneInEndIntervals) {
    // A wide, shallow end segment next to a narrow, steep one drives the inner
    // slope close to three end secants, the edge of the monotone region.
    const std::vector<double> axis{0.0, 1.0, 1.05, 2.05};
    const std::vector<double> rising{0.0, 0.1, 1.1, 1.2};
    const std::vector<double> slopes = monotone_slopes(axis, rising);
    ASSERT_GT(slopes[1] / 0.1, 2.8);
    ASSERT_GT(slopes[2] / 0.1, 2.8);

    std::vector<double> falling;
    for (double value : rising)
        falling.push_back(-value);

    // fine scan of the first and last intervals, staying within the end values
    for (const auto& [low, high] : {std::pair{0.0, 1.0}, std::pair{1.05, 2.05}}) {
        const double low_value = monotone_cubic(axis, rising, low);
        const double high_value = monotone_cubic(axis, rising, high);
        double last_rising = low_value;
        double last_falling = -low_value;
        for (int i = 1; i <= 1000; ++i) {
            const double x = low + (high - low) * i / 1000.0;
            const double up = monotone_cubic(axis, rising, x);
            const double down = monotone_cubic(axis, falling, x);
            EXPECT_GE(up, last_rising) << x;
            EXPECT_LE(down, last_falling) << x;
            EXPECT_LE(up, high_value) << x;
            EXPECT_GE(down, -high_value) << x;
            last_rising = up;
            last_falling = down;
        }
    }
}

// ============================================================================
// tensor product
// ============================================================================

TEST(FitShiftInterpolation, ShiftAtOffGridAndInLastInterval) {
    const auto& slews = three_by_four.slews_ns;
    const auto& loads = three_by_four.loads_pf;
    const std::vector<double> corners{shift_table.values[0][0], shift_table.values[0][3], shift_table.values[2][0],
                                      shift_table.values[2][3]};
    for (std::size_t a = 0; a < corners.size(); ++a)
        for (std::size_t b = a + 1; b < corners.size(); ++b)
            ASSERT_NE(corners[a], corners[b]) << "corners " << a << " and " << b;

    // first cell, then the last interval of both axes, fractions unequal
    struct Position {
        std::size_t slew, load;
        double slew_fraction, load_fraction;
    };
    for (const Position& position : {Position{0, 0, 0.3, 0.65}, Position{1, 2, 0.4, 0.8}}) {
        const double slew = between(slews, position.slew, position.slew_fraction);
        const double load = between(loads, position.load, position.load_fraction);

        const double expected = loads_then_slews(shift_table, slew, load);
        EXPECT_NEAR(shift_at(shift_table, slew, load), expected, 1e-15) << slew << ", " << load;
        EXPECT_GT(std::fabs(expected - shift_table.at(slew, load)), 5e-5) << "bilinear at " << slew << ", " << load;
        EXPECT_GT(std::fabs(expected - slews_then_loads(shift_table, slew, load)), 1e-8)
            << "other order at " << slew << ", " << load;
    }
}

TEST(FitShiftInterpolation, ShiftAtTableEdgesWithinSlack) {
    const double slew_slack = 0.5e-9 * (1.5 - 0.01);
    const double load_slack = 0.5e-9 * (0.05 - 0.0005);
    EXPECT_EQ(shift_at(shift_table, 1.5 + slew_slack, 0.05 + load_slack), -0.0610);
    EXPECT_EQ(shift_at(shift_table, 0.01 - slew_slack, 0.0005 - load_slack), -0.0040);
}

// ============================================================================
// inputs that must throw
// ============================================================================

TEST(FitShiftInterpolation, OutsideAxisThrows) {
    const std::vector<double> values{0.7, -0.2, 0.4, 0.45, -1.3};
    const double slack = 2e-9 * (1.5 - 0.01);
    expect_invalid_with([&] { monotone_cubic(uneven_axis, values, 1.5 + slack); }, "outside the axis");
    expect_invalid_with([&] { monotone_cubic(uneven_axis, values, 0.01 - slack); }, "outside the axis");
    EXPECT_NO_THROW(monotone_cubic(uneven_axis, values, 1.5 + slack / 4));
}

TEST(FitShiftInterpolation, OutsideShiftGridThrows) {
    const double slew_slack = 2e-9 * (1.5 - 0.01);
    const double load_slack = 2e-9 * (0.05 - 0.0005);
    expect_invalid_with([&] { shift_at(shift_table, 1.5 + slew_slack, 0.01); }, "shift slew");
    expect_invalid_with([&] { shift_at(shift_table, 0.01 - slew_slack, 0.01); }, "shift slew");
    expect_invalid_with([&] { shift_at(shift_table, 0.3, 0.05 + load_slack); }, "shift load");
    expect_invalid_with([&] { shift_at(shift_table, 0.3, 0.0005 - load_slack); }, "shift load");
}

TEST(FitShiftInterpolation, NotFiniteInputThrows) {
    const double nan = std::nan("");
    const double inf = std::numeric_limits<double>::infinity();
    const std::vector<double> values{0.7, -0.2, 0.4, 0.45, -1.3};

    expect_invalid_with([&] { monotone_cubic(uneven_axis, values, nan); }, "not finite");
    for (double garbled : {nan, inf}) {
        std::vector<double> bad_values = values;
        bad_values[2] = garbled;
        expect_invalid_with([&] { monotone_slopes(uneven_axis, bad_values); }, "value 2 is not finite");
        expect_invalid_with([&] { monotone_cubic(uneven_axis, bad_values, 0.1); }, "value 2 is not finite");

        std::vector<double> bad_axis = uneven_axis;
        bad_axis[3] = garbled;
        expect_invalid_with([&] { monotone_slopes(bad_axis, values); }, "not finite");

        Table2 table = shift_table;
        table.values[1][2] = garbled;
        expect_invalid_with([&] { shift_at(table, 0.3, 0.01); }, "not finite");
    }
    expect_invalid_with([&] { shift_at(shift_table, nan, 0.01); }, "shift slew");
    expect_invalid_with([&] { shift_at(shift_table, 0.3, nan); }, "shift load");
}

TEST(FitShiftInterpolation, SingleRowOrColumnTableThrows) {
    const Table2 one_slew{Grid{{0.2}, {0.0005, 0.004, 0.012, 0.05}}, {{-0.0120, -0.0131, -0.0149, -0.0197}}};
    expect_invalid_with([&] { shift_at(one_slew, 0.2, 0.01); }, "slew axis needs at least 2 points");

    const Table2 one_load{Grid{{0.01, 0.2, 1.5}, {0.004}}, {{-0.0046}, {-0.0131}, {-0.0522}}};
    expect_invalid_with([&] { shift_at(one_load, 0.3, 0.004); }, "load axis needs at least 2 points");
}

TEST(FitShiftInterpolation, MalformedPointsThrow) {
    expect_invalid_with([] { monotone_slopes({0.3}, {1.0}); }, "at least 2 points");
    expect_invalid_with([] { monotone_slopes({0.1, 0.3, 0.3}, {1.0, 2.0, 3.0}); }, "not strictly increasing");
    expect_invalid_with([] { monotone_slopes({0.1, 0.3, 0.2}, {1.0, 2.0, 3.0}); }, "not strictly increasing");
    expect_invalid_with([] { monotone_slopes({0.1, 0.3, 0.5}, {1.0, 2.0}); }, "2 values for 3 axis points");
    expect_invalid_with([] { monotone_cubic({0.1, 0.3}, {1.0, 2.0, 3.0}, 0.2); }, "3 values for 2 axis points");

    Table2 short_row = shift_table;
    short_row.values[2].pop_back();
    expect_invalid_with([&] { shift_at(short_row, 0.3, 0.01); }, "row 2 has 3 values");
}
