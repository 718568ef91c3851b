// ============================================================================
// stage_study_designs.cpp : designs of experiments compared at unseen points
// ============================================================================
#include "app/flow.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "app/stages.hpp"
#include "app/unseen_plan.hpp"
#include "doe/designs.hpp"
#include "study/design_study.hpp"
#include "spice/cache.hpp"

namespace approxeffort {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

struct StudyCell {
    std::string cell;
    Recognition recognition;
    Subcircuit sub;
    json gate_model;
    UnseenPlan plan;
    UnseenDecks decks;
};

double nearest_design_point(const std::vector<Coded>& unseen, const std::vector<Coded>& design) {
    double nearest = INFINITY;
    for (const Coded& a : unseen)
        for (const Coded& b : design) nearest = std::min(nearest, coded_distance(a, b));
    return nearest;
}

// The gate's own verdict of the cell must be the study's row of the gate's design.
void check_gate_row(const Workspace& ws, const StudyCell& cell, const StudyRow& row) {
    const json gate = ws.read_json(ws.work(cell.cell) + "/unseen.json");
    if (gate.at("run").get<std::string>() != cell.decks.run)
        throw std::runtime_error(cell.cell + ": the gate's unseen.json names run " + gate.at("run").get<std::string>() +
                                 ", the study's unseen decks are " + cell.decks.run);
    std::vector<const StudyShare*> shares;
    for (const StudyShare& share : row.shares)
        if (share.cell == cell.cell) shares.push_back(&share);
    const json& groups = gate.at("groups");
    if (groups.size() != shares.size())
        throw std::runtime_error(cell.cell + ": the gate lists " + std::to_string(groups.size()) +
                                 " groups and edges, the study " + std::to_string(shares.size()));
    for (std::size_t k = 0; k < shares.size(); ++k)
        if (groups[k].at("group").get<std::string>() != shares[k]->group ||
            groups[k].at("edge").get<std::string>() != shares[k]->edge ||
            groups[k].at("share").get<double>() != shares[k]->share)
            throw std::runtime_error(cell.cell + ": the study's design " + row.design + " gives " + shares[k]->group +
                                     " " + shares[k]->edge + " share " + format_number_as("%.17g", shares[k]->share) +
                                     ", the gate " + groups[k].dump());
}

// words of text in lines of at most width characters
std::string wrapped(const std::string& text, std::size_t width) {
    std::istringstream words(text);
    std::string word, line, result;
    while (words >> word) {
        if (!line.empty() && line.size() + 1 + word.size() > width) {
            result += line + "\n";
            line.clear();
        }
        line += (line.empty() ? "" : " ") + word;
    }
    return result + line + "\n";
}

}  // namespace

bool stage_design_study(const Workspace& ws, const std::vector<std::string>& cells, const std::string& tau_cell) {
    const std::string folder = ws.build + "/study/designs";
    const FactorTable factors = load_factors(ws);
    std::string command = "approxeffort design-study";
    for (const auto& cell : cells) command += " " + cell;

    // the gate's plan and direct decks of every cell
    std::vector<StudyCell> study;
    std::vector<std::string> missing;
    for (const auto& cell : cells) {
        StudyCell item;
        item.cell = cell;
        item.recognition = load_recognition(ws, cell);
        item.sub = read_subcircuit(ws.kit.netlist, cell);
        item.gate_model = ws.read_json(ws.build + "/model/" + cell + ".json");
        if (item.gate_model.at("groups").size() != item.recognition.groups.size())
            throw std::runtime_error(cell + ": model and recognition differ in their timing groups");
        item.plan = plan_unseen(item.gate_model);
        if (!study.empty() && item.plan.design != study.front().plan.design)
            throw std::runtime_error(cell + " was gated under design " + item.plan.design + ", " +
                                     study.front().cell + " under " + study.front().plan.design);
        item.decks = write_unseen_decks(ws, cell, item.recognition, item.sub, factors, item.plan);
        missing.insert(missing.end(), item.decks.missing.begin(), item.decks.missing.end());
        study.push_back(std::move(item));
    }
    if (study.empty()) throw std::runtime_error("design study has no cell");
    std::sort(missing.begin(), missing.end());
    missing.erase(std::unique(missing.begin(), missing.end()), missing.end());
    ws.write_runs(folder + "/unseen.runs", missing);
    if (!missing.empty()) {
        std::cout << "design study: " << missing.size() << " unseen-point decks to run\n";
        return false;
    }
    const std::string gate_design = study.front().plan.design;

    // every design of every cell
    std::map<std::string, std::vector<StudyInput>> inputs;
    std::set<std::string> hashes;
    std::size_t comparisons = 0;
    for (const StudyCell& item : study) {
        const auto runs = unseen_runs(ws, item.cell, item.recognition, item.sub, factors, item.plan, item.decks);
        hashes.insert(item.decks.hashes.begin(), item.decks.hashes.end());
        const json sweep = ws.read_json(ws.work(item.cell) + "/sweep.json");
        for (const auto& deck : sweep.at("decks")) hashes.insert(deck.at("hash").get<std::string>());
        for (const auto& hash : ws.read_runs(ws.work(item.cell) + "/pincap.runs")) hashes.insert(hash);

        for (const auto& design : design_names()) {
            const std::string surface_file = surface_path(ws, item.cell, design);
            if (!fs::exists(surface_file))
                throw std::runtime_error(item.cell + " has no surface state of design " + design + " (" +
                                         surface_file + ")");
            const json surface = ws.read_json(surface_file);
            for (const auto& deck : surface.at("decks")) hashes.insert(deck.at("hash").get<std::string>());

            const CellFit fit = fit_cell(ws, item.cell, tau_cell, design);
            if (design == gate_design && fit.model != item.gate_model)
                throw std::runtime_error(item.cell + ": the study's fit of design " + design +
                                         " differs from build/model/" + item.cell + ".json");
            ws.write_json(folder + "/" + item.cell + "." + design + ".json", fit.model);
            write_text(folder + "/" + item.cell + "." + design + ".txt", fit.report);

            const UnseenEvaluation evaluation = evaluate_unseen(item.recognition, item.plan, runs, fit.model);
            comparisons += design == gate_design ? evaluation.samples.size() / 4 : 0;
            std::cout << item.cell << ": design " << design << ", worst unseen-point share "
                      << format_number_as("%.3f", evaluation.verdict.worst_share) << "\n";
            inputs[design].push_back({item.cell, fit.model, surface, evaluation.samples});
        }
    }

    // table
    std::vector<StudyRow> rows;
    for (const auto& design : design_names()) rows.push_back(study_row(design, inputs[design]));
    for (const StudyRow& row : rows)
        if (row.design == gate_design)
            for (const StudyCell& item : study) check_gate_row(ws, item, row);
    const StudyChoice choice = choose_design(rows);
    auto row_of = [&](const std::string& design) -> const StudyRow& {
        return *std::find_if(rows.begin(), rows.end(), [&](const StudyRow& row) { return row.design == design; });
    };

    // run digest
    std::string joined;
    for (const auto& hash : hashes) joined += hash + "\n";
    const std::string run = sha256_hex(joined);
    const DeckContext context = ws.deck_context();

    // headline
    std::ostringstream headline;
    const StudyRow& accurate = row_of(choice.most_accurate);
    if (choice.any_qualifies) {
        const StudyRow& supported = row_of(choice.supported);
        std::vector<std::string> as_many;
        for (const StudyRow& row : rows)
            if (row.design != supported.design && row.transients_per_state() == supported.transients_per_state())
                as_many.push_back(row.design);
        headline << "The table supports " << supported.design << " as the default design. It meets the bound at every "
                 << "unseen point with " << format_number_as("%.0f", supported.transients_per_state())
                 << " transients per group state, as few as any design that meets it";
        for (std::size_t k = 0; k < as_many.size(); ++k)
            headline << (k == 0 ? " (" : k + 1 == as_many.size() ? " and " : ", ") << as_many[k];
        if (!as_many.empty()) headline << (as_many.size() == 1 ? " runs" : " run") << " as many)";
        if (supported.design == accurate.design)
            headline << ", and its worst share, " << format_number_as("%.3f", supported.worst_share())
                     << ", is the smallest of the " << rows.size() << " designs.\n";
        else
            headline << ". Its worst share is " << format_number_as("%.3f", supported.worst_share())
                     << ", and the most accurate design is " << accurate.design << " ("
                     << format_number_as("%.3f", accurate.worst_share()) << " at "
                     << format_number_as("%.0f", accurate.transients_per_state()) << " transients per group state).\n";
    } else {
        headline << "No design meets the bound at every unseen point, so the table supports no default. The most "
                 << "accurate design is " << accurate.design << " (worst share "
                 << format_number_as("%.3f", accurate.worst_share()) << ").\n";
    }

    // text report
    std::size_t group_states = static_cast<std::size_t>(rows.front().runs.group_states);
    std::ostringstream text;
    text << "approxeffort design study, six designs of experiments at the same unseen points\n"
         << "Generated file, do not edit: written by " << command << " under make study-designs.\n"
         << context.ngspice << ", kit models and netlist sha256 " << context.kit_digest << "\n"
         << "run sha256 " << run << " over " << hashes.size()
         << " decks (nominal sweep, pin capacitance, surface step of\nevery design, unseen points)\n\n"
         << wrapped(headline.str(), 110) << "\n"
         << "Every design is fitted from its own surface step with the terms of its row, and its surrogate is compared\n"
         << "with the direct runs of the unseen-point gate of design " << gate_design << ": " << unseen_count
         << " Latin-hypercube points (seed " << unseen_seed << "), every\npoint at the edge and last-interval "
         << "positions and one point in turn inside every sub-grid cell, " << comparisons << "\ncomparisons of four "
         << "figures per design. A share is the error over the bound (5% or 2 ps, whichever is larger)\nat the "
         << "direct value, and a design meets the bound when no share is over 1. Of the designs that meet it, the one\n"
         << "with the fewest transients per group state is supported, and equal runs go to the smaller worst share.\n"
         << "Transients are those of the surface step's decks, two a pass (one per output edge), "
         << "summed\nover the cells and divided by the " << group_states << " group states. The shift check "
         << "counts its axial points at the\nsegment middles and, for a design without the axial points, at the "
         << "sub-grid nodes. Each design is counted\nas if run alone, and the shared unseen-point runs are not counted.\n"
         << "R^2 press and F cover every response-surface fit of the design. A fit with a run of leverage 1 has no\n"
         << "R^2 press and is counted as undefined.\n\n"
         << format_study_table(rows) << "\n"
         << "Least coded distance from an unseen point to a design point\n";
    for (const auto& design : design_names())
        text << "  " << design << std::string(design.size() < 15 ? 15 - design.size() : 1, ' ')
             << format_number_as("%.3f", nearest_design_point(study.front().plan.points, make_design(design).points))
             << "\n";
    text << "\nThe " << gate_design << " models equal build/model/CELL.json of every cell, and their shares equal "
         << "the gate's unseen.json.\n";
    write_text(ws.root + "/reports/design_study.txt", text.str());

    // json report
    json rows_json = json::array();
    for (const StudyRow& row : rows) {
        json entry = study_row_json(row);
        entry["nearest_design_point"] = nearest_design_point(study.front().plan.points, make_design(row.design).points);
        rows_json.push_back(entry);
    }
    std::vector<std::string> cell_names;
    for (const StudyCell& item : study) cell_names.push_back(item.cell);
    const json report = {{"generated_by", command},
                         {"run", run},
                         {"decks", hashes.size()},
                         {"ngspice", context.ngspice},
                         {"kit_digest", context.kit_digest},
                         {"cells", cell_names},
                         {"gate_design", gate_design},
                         {"unseen_points", study.front().plan.points},
                         {"seed", unseen_seed},
                         {"comparisons", comparisons},
                         {"supported", choice.any_qualifies ? json(choice.supported) : json(nullptr)},
                         {"most_accurate", choice.most_accurate},
                         {"rows", rows_json}};
    ws.write_json(ws.root + "/reports/design_study.json", report);
    std::cout << text.str();
    return true;
}

}  // namespace approxeffort
