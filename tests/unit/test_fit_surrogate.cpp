// ============================================================================
// test_fit_surrogate.cpp : tests of the nominal table plus process shift
// ============================================================================
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "doe/designs.hpp"
#include "fit/shift_interpolation.hpp"
#include "fit/surrogate.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

using Values = std::vector<std::vector<std::vector<double>>>;

// ============================================================================
// synthetic cell
// ============================================================================

constexpr double tau_ps = 7.5;
constexpr double input_pf = 0.0024;

// coefficients in term_names(Terms::quadratic) order, every one different
const std::vector<double> g_terms = {0.0,    0.04,   -0.025, 0.03,  0.015, 0.006,  -0.004, 0.003,
                                     -0.005, 0.002,  0.007,  0.008, -0.006, 0.004, -0.003};
const std::vector<double> p_terms = {0.0,   0.21,  0.14,   -0.09, 0.06,  -0.035, 0.025, 0.018,
                                     0.012, -0.02, 0.015,  0.045, 0.03,  -0.025, 0.01};

double quadratic(const std::vector<double>& terms, const Coded& x) {
    const std::vector<double> row = term_row(Terms::quadratic, x);
    double value = 0;
    for (std::size_t k = 0; k < row.size(); ++k)
        value += terms[k] * row[k];
    return value;
}

// g and p of a slew, quadratic in x, with a process part that grows with slew
double g_of(const Coded& x, double slew_ns) { return 1.2 + 0.3 * slew_ns + (1 + 0.8 * slew_ns) * quadratic(g_terms, x); }
double p_of(const Coded& x, double slew_ns) { return 1.5 + 2.0 * slew_ns + (1 + 2.5 * slew_ns) * quadratic(p_terms, x); }

std::vector<double> expected_terms(const std::vector<double>& terms, double constant, double scale) {
    std::vector<double> expected;
    for (double term : terms)
        expected.push_back(scale * term);
    expected[0] = constant;
    return expected;
}

// D = tau (g h + p), which one line fits exactly
double line_ps(const Coded& x, double slew_ns, double load_pf) {
    return tau_ps * (g_of(x, slew_ns) * load_pf / input_pf + p_of(x, slew_ns));
}

// Delay that grows as the square root of the load, which no line fits.
double bent_ps(const Coded& x, double slew_ns, double load_pf) {
    return tau_ps * (p_of(x, slew_ns) + 3 * g_of(x, slew_ns) * std::sqrt(load_pf / input_pf));
}

using Formula = std::function<double(const Coded&, double, double)>;

const Grid sub_grid{{0.01, 0.4, 1.5}, {0.0005, 0.008, 0.05}};
const Grid written{{0.01, 0.1, 0.4, 0.9, 1.5}, {0.0005, 0.003, 0.008, 0.02, 0.05}};

// no two values alike, and not bilinear in either axis
Table2 nominal_table() {
    Table2 table{written, {}};
    for (double slew : written.slews_ns) {
        std::vector<double> row;
        for (double load : written.loads_pf)
            row.push_back(0.004 + 0.35 * slew + 4.2 * load + 1.3 * slew * load + 0.05 * slew * slew + 20 * load * load);
        table.values.push_back(row);
    }
    return table;
}

Values values_of(const Design& design, const Grid& grid, const Formula& delay_ps) {
    Values values;
    for (const Coded& x : design.points) {
        std::vector<std::vector<double>> point;
        for (double slew : grid.slews_ns) {
            std::vector<double> row;
            for (double load : grid.loads_pf)
                row.push_back(delay_ps(x, slew, load) * 1e-3);
            point.push_back(row);
        }
        values.push_back(point);
    }
    return values;
}

TableSurrogate fit_of(const Formula& delay_ps) {
    const Design design = make_design("on-cube");
    return fit_table_surrogate("cell_fall", nominal_table(), sub_grid, design, values_of(design, sub_grid, delay_ps),
                               tau_ps, input_pf);
}

const Coded off_design{0.3, -0.7, 0.55, -0.2};
const Coded centre{0, 0, 0, 0};

// node shift D(x) - D(0) from the formula, ns
double node_shift_ns(const Formula& delay_ps, const Coded& x, std::size_t slew, std::size_t load) {
    const double s = sub_grid.slews_ns[slew], c = sub_grid.loads_pf[load];
    return (delay_ps(x, s, c) - delay_ps(centre, s, c)) * 1e-3;
}

// The four corners of the cell must differ, or a swapped corner would pass.
void expect_corners_differ(const Formula& delay_ps, const Coded& x, std::size_t slew, std::size_t load) {
    const std::vector<double> corners{node_shift_ns(delay_ps, x, slew, load), node_shift_ns(delay_ps, x, slew, load + 1),
                                      node_shift_ns(delay_ps, x, slew + 1, load),
                                      node_shift_ns(delay_ps, x, slew + 1, load + 1)};
    for (std::size_t a = 0; a < corners.size(); ++a)
        for (std::size_t b = a + 1; b < corners.size(); ++b)
            EXPECT_GT(std::fabs(corners[a] - corners[b]), 1e-5) << "corners " << a << " and " << b << " alike";
}

// Monotone cubic of the node shifts along loads in every sub-grid row, then
// along the slews.
double hand_shift_ns(const Formula& delay_ps, const Coded& x, double slew_ns, double load_pf) {
    std::vector<double> column;
    for (std::size_t s = 0; s < sub_grid.slews_ns.size(); ++s) {
        std::vector<double> row;
        for (std::size_t l = 0; l < sub_grid.loads_pf.size(); ++l)
            row.push_back(node_shift_ns(delay_ps, x, s, l));
        column.push_back(monotone_cubic(sub_grid.loads_pf, row, load_pf));
    }
    return monotone_cubic(sub_grid.slews_ns, column, slew_ns);
}

// bilinear interpolation of the node shifts in one cell
double bilinear_shift_ns(const Formula& delay_ps, const Coded& x, std::size_t slew, std::size_t load,
                         double slew_fraction, double load_fraction) {
    const double s = slew_fraction, l = load_fraction;
    return (1 - s) * (1 - l) * node_shift_ns(delay_ps, x, slew, load) +
           (1 - s) * l * node_shift_ns(delay_ps, x, slew, load + 1) +
           s * (1 - l) * node_shift_ns(delay_ps, x, slew + 1, load) +
           s * l * node_shift_ns(delay_ps, x, slew + 1, load + 1);
}

double between(const std::vector<double>& axis, std::size_t low, double fraction) {
    return axis[low] + fraction * (axis[low + 1] - axis[low]);
}

bool on_axis(const std::vector<double>& axis, double value) {
    for (double point : axis)
        if (std::fabs(point - value) < 1e-12)
            return true;
    return false;
}

// A shift that is linear in each axis is reproduced, so it equals the
// bilinear value. A shift that bends along loads must not.
void expect_shift_interpolated(const Formula& delay_ps, bool bends) {
    const TableSurrogate table = fit_of(delay_ps);
    const Table2 nominal = nominal_table();

    // first cell off the grid in both axes, then the last interval of both
    struct Position {
        std::size_t slew, load;
        double slew_fraction, load_fraction;
    };
    for (const Position& position : {Position{0, 0, 0.25, 0.6}, Position{1, 1, 0.7, 0.35}}) {
        const double slew = between(sub_grid.slews_ns, position.slew, position.slew_fraction);
        const double load = between(sub_grid.loads_pf, position.load, position.load_fraction);
        ASSERT_FALSE(on_axis(written.slews_ns, slew));
        ASSERT_FALSE(on_axis(written.loads_pf, load));
        expect_corners_differ(delay_ps, off_design, position.slew, position.load);

        const double expected = hand_shift_ns(delay_ps, off_design, slew, load);
        EXPECT_NEAR(table.predict(off_design, slew, load) - nominal.at(slew, load), expected, 1e-12)
            << "at " << slew << " ns, " << load << " pF";

        const double bilinear = bilinear_shift_ns(delay_ps, off_design, position.slew, position.load,
                                                  position.slew_fraction, position.load_fraction);
        if (bends)
            EXPECT_GT(std::fabs(expected - bilinear), 1e-5) << "at " << slew << " ns, " << load << " pF";
        else
            EXPECT_NEAR(expected, bilinear, 1e-12) << "at " << slew << " ns, " << load << " pF";
    }
}

// ============================================================================
// line share on equally spaced h
// ============================================================================

// h = 1, 6 and 11, so a bump at the middle load leaves a residual of 2/3 of
// the bump there and 1/3 at both ends.
const Grid even_grid{{0.01, 0.4, 1.5}, {0.002, 0.012, 0.022}};
constexpr double even_input_pf = 0.002;

// Values stay under 40 ps, so the bound is the 2 ps floor at every load.
TableSurrogate bumped_fit(double share) {
    const double bump_ps = 3 * share;
    const Formula delay_ps = [bump_ps](const Coded& x, double slew_ns, double load_pf) {
        const double h = load_pf / even_input_pf;
        const double bump = std::fabs(load_pf - 0.012) < 1e-12 ? bump_ps : 0.0;
        return tau_ps * ((0.3 + 0.1 * quadratic(g_terms, x)) * h + 1 + 0.2 * slew_ns + 0.1 * quadratic(p_terms, x)) +
               bump;
    };
    const Design design = make_design("on-cube");
    const Values values = values_of(design, even_grid, delay_ps);
    for (const auto& point : values)
        for (const auto& row : point)
            for (double value : row)
                EXPECT_LT(value, 0.040);
    return fit_table_surrogate("cell_rise", Table2{even_grid, values[0]}, even_grid, design, values, tau_ps,
                               even_input_pf);
}

}  // namespace

// ============================================================================
// nominal at x = 0
// ============================================================================

TEST(FitSurrogate, CentreGivesNominalAtEveryIndexPoint) {
    const Table2 nominal = nominal_table();
    for (const Formula& formula : {Formula(line_ps), Formula(bent_ps)}) {
        const TableSurrogate table = fit_of(formula);
        for (std::size_t s = 0; s < written.slews_ns.size(); ++s)
            for (std::size_t l = 0; l < written.loads_pf.size(); ++l)
                EXPECT_NEAR(table.predict(centre, written.slews_ns[s], written.loads_pf[l]), nominal.values[s][l],
                            1e-12);
    }
}

// ============================================================================
// shift interpolation
// ============================================================================

TEST(FitSurrogate, ShiftAtNodesFollowsFormula) {
    for (const Formula& formula : {Formula(line_ps), Formula(bent_ps)}) {
        const Table2 shift = fit_of(formula).shift(off_design);
        ASSERT_EQ(shift.grid, sub_grid);
        for (std::size_t s = 0; s < 3; ++s)
            for (std::size_t l = 0; l < 3; ++l)
                EXPECT_NEAR(shift.values[s][l], node_shift_ns(formula, off_design, s, l), 1e-12);
    }
}

TEST(FitSurrogate, LineShiftIsReproducedOffGridAndInLastInterval) { expect_shift_interpolated(line_ps, false); }

TEST(FitSurrogate, SegmentShiftIsMonotoneCubicOffGridAndInLastInterval) { expect_shift_interpolated(bent_ps, true); }

// ============================================================================
// line or segments
// ============================================================================

TEST(FitSurrogate, LineCaseRecoversGAndP) {
    const TableSurrogate table = fit_of(line_ps);
    ASSERT_EQ(table.slews.size(), 3u);
    for (std::size_t i = 0; i < 3; ++i) {
        const SlewSurfaces& surfaces = table.slews[i];
        const double slew = sub_grid.slews_ns[i];
        EXPECT_EQ(surfaces.slew_ns, slew);
        EXPECT_TRUE(surfaces.single_line);
        EXPECT_LT(surfaces.line_share, 1e-6);
        EXPECT_TRUE(surfaces.ends_ps.empty());

        const std::vector<double> g = expected_terms(g_terms, 1.2 + 0.3 * slew, 1 + 0.8 * slew);
        const std::vector<double> p = expected_terms(p_terms, 1.5 + 2.0 * slew, 1 + 2.5 * slew);
        ASSERT_EQ(surfaces.g.coefficients.size(), g.size());
        ASSERT_EQ(surfaces.p.coefficients.size(), p.size());
        for (std::size_t k = 0; k < g.size(); ++k) {
            EXPECT_NEAR(surfaces.g.coefficients[k], g[k], 1e-10) << "g term " << k << " at " << slew << " ns";
            EXPECT_NEAR(surfaces.p.coefficients[k], p[k], 1e-10) << "p term " << k << " at " << slew << " ns";
        }
    }
    EXPECT_EQ(table_figures(table).size(), 6u);
}

TEST(FitSurrogate, BentCaseUsesOneSurfacePerLoad) {
    const TableSurrogate table = fit_of(bent_ps);
    ASSERT_EQ(table.slews.size(), 3u);
    for (std::size_t i = 0; i < 3; ++i) {
        const SlewSurfaces& surfaces = table.slews[i];
        EXPECT_FALSE(surfaces.single_line);
        EXPECT_GT(surfaces.line_share, 0.15);
        ASSERT_EQ(surfaces.ends_ps.size(), 3u);
        for (std::size_t j = 0; j < 3; ++j)
            EXPECT_NEAR(evaluate(surfaces.ends_ps[j], off_design),
                        bent_ps(off_design, sub_grid.slews_ns[i], sub_grid.loads_pf[j]), 1e-9);
    }
    EXPECT_EQ(table_figures(table).size(), 9u);
}

TEST(FitSurrogate, LineShareJustInsideKeepsLine) {
    const TableSurrogate table = bumped_fit(0.1499);
    for (const SlewSurfaces& surfaces : table.slews) {
        EXPECT_TRUE(surfaces.single_line);
        EXPECT_NEAR(surfaces.line_share, 0.1499, 1e-9);
    }
}

TEST(FitSurrogate, LineShareJustPastUsesSegments) {
    const TableSurrogate table = bumped_fit(0.1501);
    for (const SlewSurfaces& surfaces : table.slews) {
        EXPECT_FALSE(surfaces.single_line);
        EXPECT_NEAR(surfaces.line_share, 0.1501, 1e-9);
        EXPECT_EQ(surfaces.ends_ps.size(), 3u);
    }
}

TEST(FitSurrogate, GarbledLineShareThrows) {
    const Design design = make_design("on-cube");
    const Values values = values_of(design, sub_grid, line_ps);
    for (double share : {std::nan(""), 0.0, -0.15, std::numeric_limits<double>::infinity()})
        expect_throw_with(
            [&] {
                fit_table_surrogate("cell_fall", nominal_table(), sub_grid, design, values, tau_ps, input_pf, share);
            },
            "line share");
}

// ============================================================================
// predict inputs
// ============================================================================

TEST(FitSurrogate, IndexEdgesArePredicted) {
    const TableSurrogate table = fit_of(line_ps);
    EXPECT_NO_THROW(table.predict(off_design, 1.5, 0.05));
    EXPECT_NO_THROW(table.predict(off_design, 0.01, 0.0005));
}

TEST(FitSurrogate, SlewJustAboveIndexThrows) {
    const TableSurrogate table = fit_of(line_ps);
    expect_throw_with([&] { table.predict(off_design, 1.5 + 1e-6, 0.02); },
                      "slew 1.500001 ns is outside the index 0.01 to 1.5 ns");
}

TEST(FitSurrogate, SlewJustBelowIndexThrows) {
    const TableSurrogate table = fit_of(line_ps);
    expect_throw_with([&] { table.predict(off_design, 0.009999, 0.02); },
                      "slew 0.009999 ns is outside the index 0.01 to 1.5 ns");
}

TEST(FitSurrogate, LoadJustBelowIndexThrows) {
    const TableSurrogate table = fit_of(line_ps);
    expect_throw_with([&] { table.predict(off_design, 0.4, 0.0005 - 1e-7); }, "outside the index");
}

TEST(FitSurrogate, LoadJustAboveIndexThrows) {
    const TableSurrogate table = fit_of(line_ps);
    expect_throw_with([&] { table.predict(off_design, 0.4, 0.0500001); },
                      "load 0.0500001 pF is outside the index 0.0005 to 0.05 pF");
}

TEST(FitSurrogate, GarbledFactorOrPositionThrows) {
    const TableSurrogate table = fit_of(line_ps);
    const double nan = std::nan("");
    for (std::size_t k = 0; k < 4; ++k) {
        Coded x = off_design;
        x[k] = nan;
        expect_throw_with([&] { table.predict(x, 0.4, 0.02); }, "no number");
        x[k] = std::numeric_limits<double>::infinity();
        expect_throw_with([&] { table.predict(x, 0.4, 0.02); }, "no number");
    }
    expect_throw_with([&] { table.predict(off_design, nan, 0.02); }, "slew");
    expect_throw_with([&] { table.predict(off_design, 0.4, nan); }, "load");
}

// ============================================================================
// model file
// ============================================================================

TEST(FitSurrogate, JsonRoundTripPredictsTheSame) {
    for (const Formula& formula : {Formula(line_ps), Formula(bent_ps)}) {
        const TableSurrogate table = fit_of(formula);
        const TableSurrogate read = surrogate_from_json(nlohmann::json::parse(surrogate_to_json(table).dump()));
        EXPECT_EQ(read.name, table.name);
        ASSERT_EQ(read.slews.size(), table.slews.size());
        for (std::size_t i = 0; i < table.slews.size(); ++i) {
            EXPECT_EQ(read.slews[i].single_line, table.slews[i].single_line);
            EXPECT_EQ(read.slews[i].line_share, table.slews[i].line_share);
        }
        for (const Coded& x : {centre, off_design, Coded{-1, 1, -1, 1}})
            for (double slew : {0.01, 0.1075, 0.9, 1.17, 1.5})
                for (double load : {0.0005, 0.005, 0.02, 0.0227, 0.05})
                    EXPECT_EQ(read.predict(x, slew, load), table.predict(x, slew, load));
    }
}

TEST(FitSurrogate, JsonWithoutSlewsThrows) {
    nlohmann::json value = surrogate_to_json(fit_of(line_ps));
    value.erase("slews");
    expect_throw_with([&] { surrogate_from_json(value); }, "slews");
}

TEST(FitSurrogate, JsonWithSlewMissingThrows) {
    nlohmann::json value = surrogate_to_json(fit_of(line_ps));
    value["slews"].erase(1);
    expect_throw_with([&] { surrogate_from_json(value); }, "2 slew surfaces for 3 sub-grid slews");
}

TEST(FitSurrogate, JsonWithWrongLoadSurfaceCountThrows) {
    nlohmann::json value = surrogate_to_json(fit_of(bent_ps));
    value["slews"][2]["ends_ps"].erase(0);
    expect_throw_with([&] { surrogate_from_json(value); }, "2 load surfaces for 3 loads");

    value = surrogate_to_json(fit_of(bent_ps));
    value["slews"][0]["ends_ps"].push_back(value["slews"][0]["ends_ps"][0]);
    expect_throw_with([&] { surrogate_from_json(value); }, "4 load surfaces for 3 loads");
}

TEST(FitSurrogate, JsonSlewSurfaceOffItsSlewThrows) {
    nlohmann::json value = surrogate_to_json(fit_of(line_ps));
    value["slews"][1]["slew_ns"] = 0.41;
    expect_throw_with([&] { surrogate_from_json(value); }, "not at its sub-grid slew");
}

TEST(FitSurrogate, JsonSubGridOutsideIndexThrows) {
    // last sub-grid slew just past the index, its surface moved with it
    nlohmann::json value = surrogate_to_json(fit_of(line_ps));
    value["sub_grid"]["slews_ns"][2] = 1.5 + 1e-6;
    value["slews"][2]["slew_ns"] = 1.5 + 1e-6;
    expect_throw_with([&] { surrogate_from_json(value); }, "outside the written index");

    // first sub-grid load just below the index
    value = surrogate_to_json(fit_of(line_ps));
    value["sub_grid"]["loads_pf"][0] = 0.0005 - 1e-7;
    expect_throw_with([&] { surrogate_from_json(value); }, "outside the written index");
}

TEST(FitSurrogate, JsonWithoutLineSurfaceThrows) {
    nlohmann::json value = surrogate_to_json(fit_of(line_ps));
    value["slews"][0].erase("p");
    expect_throw_with([&] { surrogate_from_json(value); }, "'p'");
}

// ============================================================================
// fit inputs
// ============================================================================

TEST(FitSurrogate, ValuesForWrongDesignPointCountThrow) {
    const Design design = make_design("on-cube");
    Values values = values_of(design, sub_grid, line_ps);
    values.pop_back();
    expect_throw_with(
        [&] { fit_table_surrogate("cell_fall", nominal_table(), sub_grid, design, values, tau_ps, input_pf); },
        "24 design points of values for 25");
}

TEST(FitSurrogate, ValuesMissingSlewThrow) {
    const Design design = make_design("on-cube");
    Values values = values_of(design, sub_grid, line_ps);
    values[7].pop_back();
    expect_throw_with(
        [&] { fit_table_surrogate("cell_fall", nominal_table(), sub_grid, design, values, tau_ps, input_pf); },
        "miss a sub-grid slew");
}

TEST(FitSurrogate, ValuesMissingLoadThrow) {
    const Design design = make_design("on-cube");
    Values values = values_of(design, sub_grid, line_ps);
    values[24][2].pop_back();
    expect_throw_with(
        [&] { fit_table_surrogate("cell_fall", nominal_table(), sub_grid, design, values, tau_ps, input_pf); },
        "miss a sub-grid load");
}

TEST(FitSurrogate, ValueThatIsNoNumberThrows) {
    const Design design = make_design("on-cube");
    Values values = values_of(design, sub_grid, line_ps);
    values[3][1][1] = std::nan("");
    EXPECT_THROW(fit_table_surrogate("cell_fall", nominal_table(), sub_grid, design, values, tau_ps, input_pf),
                 std::exception);
}
