// ============================================================================
// design_study.cpp : comparison table of the designs of experiments
// ============================================================================
#include "study/design_study.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <stdexcept>

#include "common/text.hpp"
#include "doe/designs.hpp"
#include "fit/surrogate.hpp"
#include "study/transient_count.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

const char* const surrogate_tables[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

const json& field(const json& value, const std::string& name, const std::string& context) {
    if (!value.is_object()) throw std::runtime_error(context + " is no JSON object");
    const auto found = value.find(name);
    if (found == value.end()) throw std::runtime_error(context + " has no '" + name + "'");
    return *found;
}

const json& array_of(const json& value, const std::string& name, const std::string& context) {
    const json& found = field(value, name, context);
    if (!found.is_array()) throw std::runtime_error(context + " '" + name + "' is no array");
    return found;
}

std::string text_of(const json& value, const std::string& name, const std::string& context) {
    const json& found = field(value, name, context);
    if (!found.is_string()) throw std::runtime_error(context + " '" + name + "' is no string");
    return found.get<std::string>();
}

std::string share_text(double share) { return format_number_as("%.3f", share); }

std::string column_key(const StudyShare& share) { return share.cell + "\n" + share.group + "\n" + share.edge; }

}  // namespace

// ============================================================================
// inputs
// ============================================================================

SurfaceRuns surface_runs(const json& surface) {
    const std::string context = "surface state";
    SurfaceRuns runs;
    std::map<std::string, json> recorded;
    for (const json& deck : array_of(surface, "decks", context)) {
        const std::string hash = text_of(deck, "hash", context + " deck");
        const json& blocks = array_of(deck, "blocks", context + " deck " + hash);
        if (blocks.empty()) throw std::runtime_error(context + " deck " + hash + " has no blocks");
        // a deck recorded twice is run once, and must be the same deck
        const auto [at, fresh] = recorded.emplace(hash, blocks);
        if (!fresh && at->second != blocks)
            throw std::runtime_error(context + " deck " + hash + " is recorded twice with different blocks");
        for (const json& block : blocks) {
            const std::string kind = text_of(block, "kind", context + " deck " + hash);
            if (kind != "design" && kind != "shift_slew_middles" && kind != "shift_load_middles" &&
                kind != "shift_nodes")
                throw std::runtime_error(context + " deck " + hash + " holds a block of kind " + kind +
                                         ", which is no design or shift-check kind");
            long passes = 1;
            for (const char* axis : {"points", "slews_ns", "loads_pf"}) {
                const json& values = array_of(block, axis, context + " deck " + hash);
                if (values.empty()) throw std::runtime_error(context + " deck " + hash + " has no " + axis);
                passes *= static_cast<long>(values.size());
            }
            if (fresh) (kind == "design" ? runs.design : runs.shift) += transients_per_pass * passes;
        }
    }
    for (const json& group : array_of(surface, "groups", context)) {
        const json& states = array_of(group, "states", context + " group");
        if (states.empty()) throw std::runtime_error(context + " has a group with no design state");
        runs.group_states += static_cast<int>(states.size());
    }
    if (runs.design == 0) throw std::runtime_error(context + " holds no design deck");
    return runs;
}

std::vector<FitFigures> model_surface_figures(const json& model) {
    const std::string context = "model";
    std::vector<FitFigures> figures;
    const json& groups = array_of(model, "groups", context);
    if (groups.empty()) throw std::runtime_error(context + " has no timing group");
    for (std::size_t g = 0; g < groups.size(); ++g) {
        const json& surrogate = field(groups[g], "surrogate", context + " group " + std::to_string(g));
        for (const char* name : surrogate_tables) {
            const TableSurrogate table =
                surrogate_from_json(field(surrogate, name, context + " group " + std::to_string(g) + " surrogate"));
            const std::vector<FitFigures> fits = table_figures(table);
            figures.insert(figures.end(), fits.begin(), fits.end());
        }
    }
    return figures;
}

// ============================================================================
// table
// ============================================================================

double StudyRow::worst_share() const {
    if (shares.empty()) throw std::runtime_error("design " + design + " has no unseen-point share");
    double worst = shares.front().share;
    for (const StudyShare& share : shares) worst = std::max(worst, share.share);
    return worst;
}

bool StudyRow::meets_bound() const { return !(worst_share() > 1.0); }

double StudyRow::transients_per_state() const {
    if (runs.group_states < 1) throw std::runtime_error("design " + design + " has no group state");
    return static_cast<double>(runs.design + runs.shift) / runs.group_states;
}

StudyRow study_row(const std::string& design, const std::vector<StudyInput>& cells) {
    if (cells.empty()) throw std::runtime_error("design " + design + " has no study cell");
    StudyRow row;
    row.design = design;
    std::vector<FitFigures> figures;
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const StudyInput& input = cells[c];
        const std::string context = input.cell + " under design " + design;
        if (input.model.is_null()) throw std::runtime_error(context + " has no model");
        if (input.surface.is_null()) throw std::runtime_error(context + " has no surface state");

        // design of the model and of the surface state
        const json& model_design = field(input.model, "design", context + " model");
        if (text_of(model_design, "name", context + " model design") != design)
            throw std::runtime_error(context + ": the model was fitted over design " +
                                     text_of(model_design, "name", context + " model design"));
        if (text_of(input.surface, "design", context + " surface state") != design)
            throw std::runtime_error(context + ": the surface state holds design " +
                                     text_of(input.surface, "design", context + " surface state"));
        const int points = static_cast<int>(array_of(model_design, "points", context + " model design").size());
        const int terms = static_cast<int>(array_of(model_design, "terms", context + " model design").size());
        if (c == 0) {
            row.points = points;
            row.terms = terms;
        } else if (points != row.points || terms != row.terms) {
            throw std::runtime_error(context + ": " + std::to_string(points) + " points and " + std::to_string(terms) +
                                     " terms, the first cell has " + std::to_string(row.points) + " and " +
                                     std::to_string(row.terms));
        }

        // runs
        const SurfaceRuns runs = surface_runs(input.surface);
        row.runs.design += runs.design;
        row.runs.shift += runs.shift;
        row.runs.group_states += runs.group_states;

        // fit figures
        const std::vector<FitFigures> fits = model_surface_figures(input.model);
        figures.insert(figures.end(), fits.begin(), fits.end());

        // unseen points
        if (input.samples.empty()) throw std::runtime_error(context + " has no unseen-point comparison");
        const GateVerdict verdict = judge_unseen(input.samples);
        for (const GateWorst& worst : verdict.worst)
            row.shares.push_back({input.cell, worst.group, worst.edge, worst.share, worst.at});
    }
    row.figures = summarise(figures);
    return row;
}

StudyChoice choose_design(const std::vector<StudyRow>& rows) {
    if (rows.empty()) throw std::runtime_error("design study has no design");
    StudyChoice choice;
    const StudyRow* supported = nullptr;
    const StudyRow* accurate = nullptr;
    for (const StudyRow& row : rows) {
        if (!accurate || row.worst_share() < accurate->worst_share()) accurate = &row;
        if (!row.meets_bound()) continue;
        const bool fewer = supported && row.transients_per_state() < supported->transients_per_state();
        const bool equal = supported && row.transients_per_state() == supported->transients_per_state();
        if (!supported || fewer || (equal && row.worst_share() < supported->worst_share())) supported = &row;
    }
    choice.most_accurate = accurate->design;
    choice.any_qualifies = supported != nullptr;
    if (supported) choice.supported = supported->design;
    return choice;
}

std::string format_study_table(const std::vector<StudyRow>& rows) {
    if (rows.empty()) throw std::runtime_error("design study has no design");

    // group columns from the first row
    std::vector<std::pair<std::string, std::string>> groups;   // cell, group
    std::vector<std::string> keys;
    for (const StudyShare& share : rows.front().shares) {
        keys.push_back(column_key(share));
        if (groups.empty() || groups.back() != std::make_pair(share.cell, share.group))
            groups.push_back({share.cell, share.group});
    }
    for (const StudyRow& row : rows) {
        bool same = row.shares.size() == keys.size();
        for (std::size_t k = 0; same && k < keys.size(); ++k) same = column_key(row.shares[k]) == keys[k];
        if (!same) throw std::runtime_error("design " + row.design + " holds other groups or edges than design " +
                                            rows.front().design);
    }

    // headings over the columns of the rows below
    std::string text;
    char line[96];
    std::snprintf(line, sizeof line, "  %-14s %6s %5s %26s", "", "", "", "transients per state");
    text += line;
    for (std::size_t k = 0; k < rows.front().shares.size(); ++k) {
        const StudyShare& share = rows.front().shares[k];
        const bool first = k == 0 || share.cell != rows.front().shares[k - 1].cell ||
                           share.group != rows.front().shares[k - 1].group;
        std::size_t g = 0;
        while (groups[g] != std::make_pair(share.cell, share.group)) ++g;
        std::snprintf(line, sizeof line, "  %-5s", first ? ("G" + std::to_string(g + 1)).c_str() : "");
        text += line;
    }
    std::snprintf(line, sizeof line, "  %5s  %-20s  %s\n", "", "R^2 press", "F below");
    text += line;
    std::snprintf(line, sizeof line, "  %-14s %6s %5s %8s %8s %7s", "design", "points", "terms", "design", "shift",
                  "sum");
    text += line;
    for (const StudyShare& share : rows.front().shares) {
        std::snprintf(line, sizeof line, "  %5s", share.edge.c_str());
        text += line;
    }
    std::snprintf(line, sizeof line, "  %5s  %7s  %9s  %s\n", "worst", "least", "undefined", "critical");
    text += line;
    for (const StudyRow& row : rows) {
        const double states = row.runs.group_states;
        std::snprintf(line, sizeof line, "  %-14s %6d %5d %8.0f %8.0f %7.0f", row.design.c_str(), row.points,
                      row.terms, row.runs.design / states, row.runs.shift / states, row.transients_per_state());
        text += line;
        for (const StudyShare& share : row.shares) text += "  " + share_text(share.share);
        std::snprintf(line, sizeof line, "  %5s  %7s  %9d  %4d/%d\n", share_text(row.worst_share()).c_str(),
                      row.figures.worst_r2_press ? format_number_as("%.4f", *row.figures.worst_r2_press).c_str()
                                                 : "none",
                      row.figures.press_undefined, row.figures.f_below_critical, row.figures.fits);
        text += line;
    }
    text += "\n";
    for (const StudyRow& row : rows) {
        std::snprintf(line, sizeof line, "  %-14s %s\n", row.design.c_str(),
                      describe_design(make_design(row.design)).c_str());
        text += line;
    }
    text += "\n";
    for (std::size_t g = 0; g < groups.size(); ++g)
        text += "  G" + std::to_string(g + 1) + "  " + groups[g].first + " " + groups[g].second + "\n";
    return text;
}

json study_row_json(const StudyRow& row) {
    json shares = json::array();
    for (const StudyShare& share : row.shares) {
        json item = gate_sample_json(share.at);
        item.update({{"cell", share.cell}, {"group", share.group}, {"edge", share.edge}, {"share", share.share}});
        shares.push_back(item);
    }
    return {{"design", row.design},
            {"points", row.points},
            {"terms", row.terms},
            {"group_states", row.runs.group_states},
            {"design_transients", row.runs.design},
            {"shift_transients", row.runs.shift},
            {"transients_per_state", row.transients_per_state()},
            {"worst_share", row.worst_share()},
            {"meets_bound", row.meets_bound()},
            {"fits", row.figures.fits},
            {"r2_press_least", row.figures.worst_r2_press ? json(*row.figures.worst_r2_press) : json(nullptr)},
            {"press_undefined", row.figures.press_undefined},
            {"f_below_critical", row.figures.f_below_critical},
            {"shares", shares}};
}

}  // namespace approxeffort
