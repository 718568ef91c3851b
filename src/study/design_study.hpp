// ============================================================================
// design_study.hpp : comparison table of the designs of experiments
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "fit/response_surface.hpp"
#include "check/unseen.hpp"

namespace approxeffort {

// ============================================================================
// inputs
// ============================================================================

// Passes of a surface state, one transient each with both output edges. The
// "design" decks count as design runs and every other kind as the shift
// check, whose node runs a design without the axial points adds.
struct SurfaceRuns {
    long design = 0, shift = 0;
    int group_states = 0;
};

SurfaceRuns surface_runs(const nlohmann::json& surface);

// every response-surface fit of every group and table of a model file
std::vector<FitFigures> model_surface_figures(const nlohmann::json& model);

// One cell under one design: its model and surface state, and the model's
// comparisons at the gate's unseen points and positions.
struct StudyInput {
    std::string cell;
    nlohmann::json model;
    nlohmann::json surface;
    std::vector<GateSample> samples;
};

// ============================================================================
// table
// ============================================================================

struct StudyShare {
    std::string cell, group, edge;
    double share = 0;
    GateSample at;
};

struct StudyRow {
    std::string design;
    int points = 0, terms = 0;
    SurfaceRuns runs;                 // summed over the cells
    std::vector<StudyShare> shares;   // per cell, group and edge, in cell order
    FigureSummary figures;            // over every response-surface fit of every cell

    double worst_share() const;
    bool meets_bound() const;         // no share over 1
    double transients_per_state() const;
};

// Throws when a cell has no model or surface state of the design, when a
// field is missing, or when the cells disagree on the design's terms.
StudyRow study_row(const std::string& design, const std::vector<StudyInput>& cells);

// Accuracy first: a design qualifies when it meets the bound at every unseen
// point, and the qualifying design with the fewest transients per group state
// is supported. Equal runs go to the smaller worst share. most_accurate is
// the design of the smallest worst share, qualifying or not.
struct StudyChoice {
    bool any_qualifies = false;
    std::string supported;
    std::string most_accurate;
};

StudyChoice choose_design(const std::vector<StudyRow>& rows);

// The table, with the form of every design and a legend of the group
// columns. Every row must hold the same cells, groups and edges in the same
// order, and an unknown design throws.
std::string format_study_table(const std::vector<StudyRow>& rows);

nlohmann::json study_row_json(const StudyRow& row);

}  // namespace approxeffort
