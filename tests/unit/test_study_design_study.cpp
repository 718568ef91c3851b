// ============================================================================
// test_study_design_study.cpp : tests of the design comparison table
// ============================================================================
#include <cmath>
#include <optional>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "doe/designs.hpp"
#include "study/design_study.hpp"
#include "fit/surrogate.hpp"
#include "test_support.hpp"

using namespace approxeffort;
using nlohmann::json;

namespace {

const Grid grid{{0.01, 0.1}, {0.001, 0.01}};
const char* const tables[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

FitFigures figures(std::optional<double> press = 0.97, double f_value = 40.0, double f_critical = 5.19) {
    FitFigures result{};
    result.runs = 9;
    result.terms = 5;
    result.residual_rms = 0.01;
    result.r2 = 0.99;
    result.adjusted_r2 = 0.98;
    result.r2_press = press;
    if (!press) result.not_predictable = {0};
    result.f_value = f_value;
    result.f_critical = f_critical;
    return result;
}

SurfaceFit surface(const FitFigures& fit_figures) {
    SurfaceFit fit;
    fit.design = "axial";
    fit.terms = Terms::linear;
    fit.coefficients = {1.0, 0.1, 0.2, 0.3, 0.4};
    fit.figures = fit_figures;
    return fit;
}

// one table with a single line at both slews, so four fits: g and p per slew
json table_of(const std::string& name, const std::vector<FitFigures>& fits) {
    TableSurrogate table;
    table.name = name;
    table.nominal = {grid, {{0.011, 0.023}, {0.037, 0.052}}};
    table.sub_grid = grid;
    table.tau_ps = 3.1;
    table.input_pf = 0.0023;
    for (std::size_t i = 0; i < grid.slews_ns.size(); ++i) {
        SlewSurfaces surfaces;
        surfaces.slew_ns = grid.slews_ns[i];
        surfaces.single_line = true;
        surfaces.line_share = 0.05;
        surfaces.g = surface(fits.at(2 * i));
        surfaces.p = surface(fits.at(2 * i + 1));
        table.slews.push_back(surfaces);
    }
    return surrogate_to_json(table);
}

// A model of one group whose cell_rise fits are the given ones; the other
// tables hold plain figures.
json model_of(const std::string& design, std::vector<FitFigures> first = {}) {
    first.resize(4, figures());
    json surrogate;
    for (const char* name : tables)
        surrogate[name] = table_of(name, std::string(name) == "cell_rise" ? first : std::vector<FitFigures>(4, figures()));
    const Design made = make_design(design);
    return {{"design", {{"name", design}, {"points", made.points}, {"terms", term_names(made.terms)}}},
            {"groups", json::array({{{"surrogate", surrogate}}})}};
}

json block(const std::string& kind, int points, int slews, int loads) {
    return {{"kind", kind},
            {"points", std::vector<Coded>(static_cast<std::size_t>(points), Coded{0, 0, 0, 0})},
            {"slews_ns", std::vector<double>(static_cast<std::size_t>(slews), 0.1)},
            {"loads_pf", std::vector<double>(static_cast<std::size_t>(loads), 0.01)}};
}

json deck_of(const std::string& hash, const json& blocks) {
    return {{"hash", hash}, {"group", 0}, {"state", 0}, {"blocks", blocks}};
}

json deck(const std::string& hash, const std::string& kind, int points, int slews, int loads) {
    return deck_of(hash, json::array({block(kind, points, slews, loads)}));
}

json surface_of(const std::string& design) {
    return {{"design", design},
            {"decks", json::array({deck("d1", "design", 9, 2, 3), deck("s1", "shift_slew_middles", 9, 1, 3)})},
            {"groups", json::array({{{"states", {0}}}})}};
}

// direct 0.1 ns, so the bound is 5 ps and an error of 1 ps is a share of 0.2
GateSample sample(const std::string& group, const std::string& edge, double error_ps, int point = 0) {
    GateSample result;
    result.group = group;
    result.edge = edge;
    result.quantity = "delay";
    result.point = point;
    result.position = {0.05, 0.005, "edge"};
    result.direct_ns = 0.1;
    result.predicted_ns = 0.1 + error_ps * 1e-3;
    return result;
}

std::vector<GateSample> plain_samples() {
    return {sample("A->Y negative_unate", "rise", 0.5), sample("A->Y negative_unate", "fall", 0.5)};
}

StudyInput input_of(const std::string& cell, const std::string& design, std::vector<FitFigures> first = {}) {
    return {cell, model_of(design, std::move(first)), surface_of(design), plain_samples()};
}

StudyRow row_of(const std::string& design, double share, long design_runs, long shift_runs = 0) {
    StudyRow row;
    row.design = design;
    row.runs = {design_runs, shift_runs, 1};
    row.shares.push_back({"inv_1", "A->Y negative_unate", "rise", share, GateSample{}});
    row.shares.push_back({"inv_1", "A->Y negative_unate", "fall", share / 2, GateSample{}});
    return row;
}

}  // namespace

// ============================================================================
// runs of a surface state
// ============================================================================

TEST(DesignStudy, SurfaceRunsCountPassesByKind) {
    json surface = surface_of("axial");
    surface["decks"].push_back(deck("s2", "shift_load_middles", 9, 2, 2));
    surface["decks"].push_back(deck("s3", "shift_nodes", 9, 2, 3));
    surface["groups"].push_back({{"states", {0, 2}}});
    const SurfaceRuns runs = surface_runs(surface);
    // two transients a pass
    EXPECT_EQ(runs.design, 2 * 54);
    EXPECT_EQ(runs.shift, 2 * (27 + 36 + 54));
    EXPECT_EQ(runs.group_states, 3);
}

TEST(DesignStudy, SurfaceRunsCountARecordedDeckOnce) {
    json surface = surface_of("axial");
    surface["decks"].push_back(deck("d1", "design", 9, 2, 3));
    EXPECT_EQ(surface_runs(surface).design, 2 * 54);
}

TEST(DesignStudy, SurfaceRunsRefuseMissingOrGarbledDecks) {
    json no_loads = surface_of("axial");
    no_loads["decks"][0]["blocks"][0].erase("loads_pf");
    expect_throw_with([&] { surface_runs(no_loads); }, "loads_pf");

    json no_points = surface_of("axial");
    no_points["decks"][0]["blocks"][0]["points"] = json::array();
    expect_throw_with([&] { surface_runs(no_points); }, "has no points");

    json no_design = surface_of("axial");
    no_design["decks"].erase(0);
    expect_throw_with([&] { surface_runs(no_design); }, "no design deck");

    json garbled = surface_of("axial");
    garbled["decks"] = "d1";
    expect_throw_with([&] { surface_runs(garbled); }, "is no array");

    json no_states = surface_of("axial");
    no_states["groups"][0]["states"] = json::array();
    expect_throw_with([&] { surface_runs(no_states); }, "no design state");
}

TEST(DesignStudy, SurfaceRunsCountAMixedDeckPerKind) {
    const json design = block("design", 9, 2, 3);
    const json shift = block("shift_load_middles", 9, 2, 2);
    for (const json& blocks : {json::array({design, shift}), json::array({shift, design})}) {
        json surface = surface_of("axial");
        surface["decks"] = json::array({deck_of("m1", blocks), deck("s1", "shift_nodes", 4, 1, 3)});
        const SurfaceRuns runs = surface_runs(surface);
        EXPECT_EQ(runs.design, 2 * 54);
        EXPECT_EQ(runs.shift, 2 * (36 + 12));
    }
}

TEST(DesignStudy, SurfaceRunsCountARecordedMixedDeckOnce) {
    json surface = surface_of("axial");
    const json mixed = deck_of("m1", json::array({block("design", 9, 1, 3), block("shift_nodes", 9, 1, 1)}));
    surface["decks"].push_back(mixed);
    surface["decks"].push_back(mixed);
    const SurfaceRuns runs = surface_runs(surface);
    EXPECT_EQ(runs.design, 2 * (54 + 27));
    EXPECT_EQ(runs.shift, 2 * (27 + 9));
}

TEST(DesignStudy, SurfaceRunsRefuseADeckWithoutBlocks) {
    json no_blocks = surface_of("axial");
    no_blocks["decks"][1].erase("blocks");
    expect_throw_with([&] { surface_runs(no_blocks); }, "'blocks'");

    json empty = surface_of("axial");
    empty["decks"][1]["blocks"] = json::array();
    expect_throw_with([&] { surface_runs(empty); }, "s1 has no blocks");

    json garbled = surface_of("axial");
    garbled["decks"][1]["blocks"] = json::object();
    expect_throw_with([&] { surface_runs(garbled); }, "is no array");
}

TEST(DesignStudy, SurfaceRunsRefuseABlockWithoutKind) {
    json no_kind = surface_of("axial");
    no_kind["decks"][0]["blocks"][0].erase("kind");
    expect_throw_with([&] { surface_runs(no_kind); }, "'kind'");

    json later = surface_of("axial");
    later["decks"][0]["blocks"].push_back(block("shift_nodes", 9, 1, 1));
    later["decks"][0]["blocks"][1].erase("kind");
    expect_throw_with([&] { surface_runs(later); }, "'kind'");

    json number = surface_of("axial");
    number["decks"][1]["blocks"][0]["kind"] = 3;
    expect_throw_with([&] { surface_runs(number); }, "is no string");
}

TEST(DesignStudy, SurfaceRunsRefuseAnEmptyLaterBlock) {
    json surface = surface_of("axial");
    surface["decks"][0]["blocks"].push_back(block("shift_nodes", 9, 0, 3));
    expect_throw_with([&] { surface_runs(surface); }, "has no slews_ns");
}

// ============================================================================
// fit figures
// ============================================================================

TEST(DesignStudy, LeastR2PressInBothOrders) {
    for (const auto& pair : {std::vector<double>{0.95, 0.80}, std::vector<double>{0.80, 0.95}}) {
        const StudyRow row =
            study_row("axial", {input_of("inv_1", "axial", {figures(pair[0]), figures(pair[1])})});
        ASSERT_TRUE(row.figures.worst_r2_press.has_value());
        EXPECT_DOUBLE_EQ(*row.figures.worst_r2_press, 0.80);
        EXPECT_EQ(row.figures.fits, 16);
        EXPECT_EQ(row.figures.press_undefined, 0);
    }
}

TEST(DesignStudy, LeastR2PressOverCellsInBothOrders) {
    for (bool low_first : {true, false}) {
        const StudyInput low = input_of("inv_1", "axial", {figures(0.61)});
        const StudyInput high = input_of("bufinv_8", "axial", {figures(0.93)});
        const StudyRow row = study_row("axial", low_first ? std::vector<StudyInput>{low, high}
                                                          : std::vector<StudyInput>{high, low});
        EXPECT_DOUBLE_EQ(*row.figures.worst_r2_press, 0.61);
        EXPECT_EQ(row.figures.fits, 32);
    }
}

TEST(DesignStudy, UndefinedR2PressIsCountedAndLeftOut) {
    const StudyRow row = study_row("axial", {input_of("inv_1", "axial", {figures(std::nullopt), figures(0.90)})});
    EXPECT_EQ(row.figures.press_undefined, 1);
    EXPECT_DOUBLE_EQ(*row.figures.worst_r2_press, 0.90);
}

TEST(DesignStudy, FBelowCriticalCountsOnlyStrictlyBelow) {
    const double critical = 5.19;
    const double just_below = std::nextafter(critical, 0.0);
    const double just_above = std::nextafter(critical, 10.0);
    EXPECT_EQ(study_row("axial", {input_of("inv_1", "axial", {figures(0.9, just_below, critical)})})
                  .figures.f_below_critical,
              1);
    EXPECT_EQ(study_row("axial", {input_of("inv_1", "axial", {figures(0.9, critical, critical)})})
                  .figures.f_below_critical,
              0);
    EXPECT_EQ(study_row("axial", {input_of("inv_1", "axial", {figures(0.9, just_above, critical)})})
                  .figures.f_below_critical,
              0);
    EXPECT_EQ(study_row("axial", {input_of("inv_1", "axial", {figures(0.9, 1.0, critical), figures(0.9, 2.0, critical)}),
                                  input_of("bufinv_8", "axial", {figures(0.9, 3.0, critical)})})
                  .figures.f_below_critical,
              3);
}

TEST(DesignStudy, ModelFiguresCoverEveryTableAndGroup) {
    json model = model_of("axial");
    model["groups"].push_back(model["groups"][0]);
    EXPECT_EQ(model_surface_figures(model).size(), 32u);
}

// ============================================================================
// unseen-point shares
// ============================================================================

TEST(DesignStudy, WorstSharePerGroupAndEdgeInBothOrders) {
    const std::string group = "A->Y negative_unate";
    for (bool large_first : {true, false}) {
        StudyInput input = input_of("inv_1", "axial");
        const GateSample small = sample(group, "rise", 1.0, 3);
        const GateSample large = sample(group, "rise", -3.0, 5);
        input.samples = large_first ? std::vector<GateSample>{large, small} : std::vector<GateSample>{small, large};
        input.samples.push_back(sample(group, "fall", 0.5, 1));
        const StudyRow row = study_row("axial", {input});
        ASSERT_EQ(row.shares.size(), 2u);
        EXPECT_EQ(row.shares[0].edge, "rise");
        EXPECT_NEAR(row.shares[0].share, 0.6, 1e-9);
        EXPECT_EQ(row.shares[0].at.point, 5);
        EXPECT_EQ(row.shares[1].edge, "fall");
        EXPECT_NEAR(row.shares[1].share, 0.1, 1e-9);
    }
}

TEST(DesignStudy, CellsWithTheSameGroupLabelStayApart) {
    StudyInput inv = input_of("inv_1", "axial");
    StudyInput buf = input_of("bufinv_8", "axial");
    buf.samples = {sample("A->Y negative_unate", "rise", 4.0), sample("A->Y negative_unate", "fall", 0.5)};
    const StudyRow row = study_row("axial", {inv, buf});
    ASSERT_EQ(row.shares.size(), 4u);
    EXPECT_EQ(row.shares[0].cell, "inv_1");
    EXPECT_NEAR(row.shares[0].share, 0.1, 1e-9);
    EXPECT_EQ(row.shares[2].cell, "bufinv_8");
    EXPECT_NEAR(row.shares[2].share, 0.8, 1e-9);
    EXPECT_NEAR(row.worst_share(), 0.8, 1e-9);
}

TEST(DesignStudy, WorstShareOfARowInBothOrders) {
    StudyRow row = row_of("axial", 0.3, 100);
    row.shares[1].share = 0.7;
    EXPECT_DOUBLE_EQ(row.worst_share(), 0.7);
    std::swap(row.shares[0], row.shares[1]);
    EXPECT_DOUBLE_EQ(row.worst_share(), 0.7);
}

TEST(DesignStudy, RunsAndTermsOfARow) {
    const StudyRow row = study_row("on-cube", {input_of("inv_1", "on-cube"), input_of("bufinv_8", "on-cube")});
    EXPECT_EQ(row.points, 25);
    EXPECT_EQ(row.terms, 15);
    EXPECT_EQ(row.runs.design, 216);
    EXPECT_EQ(row.runs.shift, 108);
    EXPECT_EQ(row.runs.group_states, 2);
    EXPECT_DOUBLE_EQ(row.transients_per_state(), 162.0);
}

// ============================================================================
// missing or garbled input
// ============================================================================

TEST(DesignStudy, ADesignWithNoModelThrows) {
    StudyInput input = input_of("inv_1", "full2");
    input.model = nullptr;
    expect_throw_with([&] { study_row("full2", {input}); }, "inv_1 under design full2 has no model");
}

TEST(DesignStudy, ADesignWithNoSurfaceStateThrows) {
    StudyInput input = input_of("inv_1", "full2");
    input.surface = nullptr;
    expect_throw_with([&] { study_row("full2", {input}); }, "has no surface state");
}

TEST(DesignStudy, NoCellThrows) {
    expect_throw_with([&] { study_row("full2", {}); }, "no study cell");
}

TEST(DesignStudy, AModelOfAnotherDesignThrows) {
    StudyInput input = input_of("inv_1", "full2");
    input.model = model_of("axial");
    expect_throw_with([&] { study_row("full2", {input}); }, "fitted over design axial");
    StudyInput surface = input_of("inv_1", "full2");
    surface.surface["design"] = "full3";
    expect_throw_with([&] { study_row("full2", {surface}); }, "surface state holds design full3");
}

TEST(DesignStudy, MissingModelFieldsThrow) {
    StudyInput no_groups = input_of("inv_1", "axial");
    no_groups.model.erase("groups");
    expect_throw_with([&] { study_row("axial", {no_groups}); }, "has no 'groups'");

    StudyInput no_table = input_of("inv_1", "axial");
    no_table.model["groups"][0]["surrogate"].erase("fall_transition");
    expect_throw_with([&] { study_row("axial", {no_table}); }, "has no 'fall_transition'");

    StudyInput no_terms = input_of("inv_1", "axial");
    no_terms.model["design"].erase("terms");
    expect_throw_with([&] { study_row("axial", {no_terms}); }, "has no 'terms'");

    StudyInput no_figures = input_of("inv_1", "axial");
    no_figures.model["groups"][0]["surrogate"]["cell_rise"]["slews"][0]["g"].erase("figures");
    EXPECT_FALSE(message_of([&] { study_row("axial", {no_figures}); }).empty());
}

TEST(DesignStudy, GarbledFiguresThrow) {
    StudyInput press = input_of("inv_1", "axial");
    press.model["groups"][0]["surrogate"]["cell_fall"]["slews"][1]["p"]["figures"]["r2_press"] = "high";
    EXPECT_FALSE(message_of([&] { study_row("axial", {press}); }).empty());

    StudyInput f_value = input_of("inv_1", "axial");
    f_value.model["groups"][0]["surrogate"]["cell_rise"]["slews"][0]["g"]["figures"]["f_value"] = "large";
    EXPECT_FALSE(message_of([&] { study_row("axial", {f_value}); }).empty());
}

TEST(DesignStudy, CellsThatDisagreeOnTermsThrow) {
    StudyInput other = input_of("bufinv_8", "axial");
    other.model["design"]["terms"].push_back("x1*x2");
    expect_throw_with([&] { study_row("axial", {input_of("inv_1", "axial"), other}); }, "6 terms");
}

TEST(DesignStudy, AMissingDirectRunThrows) {
    StudyInput input = input_of("inv_1", "axial");
    input.samples[1].direct_ns.reset();
    expect_throw_with([&] { study_row("axial", {input}); }, "direct run is missing");
    input.samples.clear();
    expect_throw_with([&] { study_row("axial", {input}); }, "no unseen-point comparison");
}

// ============================================================================
// supported design
// ============================================================================

TEST(DesignStudy, FewestRunsAmongQualifyingInBothOrders) {
    const StudyRow cheap = row_of("full2", 0.9, 100);
    const StudyRow dear = row_of("full3", 0.4, 300);
    EXPECT_EQ(choose_design({cheap, dear}).supported, "full2");
    EXPECT_EQ(choose_design({dear, cheap}).supported, "full2");
    EXPECT_EQ(choose_design({cheap, dear}).most_accurate, "full3");
    EXPECT_EQ(choose_design({dear, cheap}).most_accurate, "full3");
}

TEST(DesignStudy, ShareExactlyAtTheBoundQualifiesAndJustPastDoesNot) {
    const StudyRow at_bound = row_of("axial", 1.0, 50);
    const StudyRow past = row_of("full2", std::nextafter(1.0, 2.0), 40);
    const StudyRow dear = row_of("full3", 0.4, 300);
    EXPECT_TRUE(at_bound.meets_bound());
    EXPECT_FALSE(past.meets_bound());
    EXPECT_EQ(choose_design({past, at_bound, dear}).supported, "axial");
    EXPECT_EQ(choose_design({dear, at_bound, past}).supported, "axial");
}

TEST(DesignStudy, EqualRunsGoToTheSmallerShareInBothOrders) {
    const StudyRow worse = row_of("circumscribed", 0.8, 200, 20);
    const StudyRow better = row_of("inscribed", 0.5, 210, 10);
    EXPECT_EQ(choose_design({worse, better}).supported, "inscribed");
    EXPECT_EQ(choose_design({better, worse}).supported, "inscribed");
}

TEST(DesignStudy, NoQualifyingDesign) {
    const StudyChoice choice = choose_design({row_of("axial", 1.7, 50), row_of("full2", 1.2, 90)});
    EXPECT_FALSE(choice.any_qualifies);
    EXPECT_EQ(choice.supported, "");
    EXPECT_EQ(choice.most_accurate, "full2");
    expect_throw_with([] { choose_design({}); }, "no design");
}

TEST(DesignStudy, ARowWithNoShareOrStateThrows) {
    StudyRow row = row_of("axial", 0.5, 10);
    row.shares.clear();
    expect_throw_with([&] { row.worst_share(); }, "no unseen-point share");
    StudyRow states = row_of("axial", 0.5, 10);
    states.runs.group_states = 0;
    expect_throw_with([&] { states.transients_per_state(); }, "no group state");
}

// ============================================================================
// table text
// ============================================================================

TEST(DesignStudy, TableHoldsEveryDesignAndTheLegend) {
    const std::string text = format_study_table({row_of("axial", 0.9, 100), row_of("on-cube", 0.4, 300)});
    EXPECT_NE(text.find("axial"), std::string::npos);
    EXPECT_NE(text.find("on-cube"), std::string::npos);
    EXPECT_NE(text.find("0.900"), std::string::npos);
    EXPECT_NE(text.find("G1  inv_1 A->Y negative_unate"), std::string::npos);
}

TEST(DesignStudy, TableNamesTheFormOfEveryDesign) {
    std::vector<StudyRow> rows;
    for (const std::string& design : design_names()) rows.push_back(row_of(design, 0.5, 100));
    const std::string text = format_study_table(rows);
    EXPECT_NE(text.find("  full3          full factorial, 3 levels\n"), std::string::npos) << text;
    EXPECT_NE(text.find("  full2          full factorial, 2 levels\n"), std::string::npos) << text;
    EXPECT_NE(text.find("  axial          centre and axial points at 1\n"), std::string::npos) << text;
    EXPECT_NE(text.find("  circumscribed  central composite, axial points at 2, cube at 1\n"), std::string::npos)
        << text;
    EXPECT_NE(text.find("  inscribed      central composite, axial points at 1, cube at 0.5\n"), std::string::npos)
        << text;
    EXPECT_NE(text.find("  on-cube        central composite, axial points at 1, cube at 1\n"), std::string::npos)
        << text;
}

TEST(DesignStudy, TableRefusesAnUnknownDesign) {
    expect_throw_with([] { format_study_table({row_of("axial", 0.9, 100), row_of("full4", 0.4, 300)}); },
                      "unknown design 'full4'");
}

TEST(DesignStudy, TableRefusesRowsWithOtherColumns) {
    StudyRow other = row_of("on-cube", 0.4, 300);
    other.shares[1].edge = "rise";
    expect_throw_with([&] { format_study_table({row_of("axial", 0.9, 100), other}); }, "other groups or edges");
    StudyRow fewer = row_of("on-cube", 0.4, 300);
    fewer.shares.pop_back();
    expect_throw_with([&] { format_study_table({row_of("axial", 0.9, 100), fewer}); }, "other groups or edges");
}

TEST(DesignStudy, SurfaceRunsRefuseAKindOfAnotherStage) {
    for (const char* kind : {"fixed", "edges", "windowed", "unseen_interior", "sweep"}) {
        json surface = surface_of("axial");
        surface["decks"].push_back(deck("s9", kind, 9, 2, 2));
        expect_throw_with([&] { surface_runs(surface); }, kind);
    }
}

TEST(DesignStudy, SurfaceRunsRefuseARepeatedHashWithOtherBlocks) {
    json surface = surface_of("axial");
    surface["decks"].push_back(deck("d1", "design", 9, 2, 4));
    expect_throw_with([&] { surface_runs(surface); }, "recorded twice");
}
