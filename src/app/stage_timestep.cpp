// ============================================================================
// stage_timestep.cpp : time-step study decks and report
// ============================================================================
#include "app/flow.hpp"
#include "app/stages.hpp"

#include <algorithm>
#include <array>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "fit/states.hpp"
#include "study/time_step.hpp"
#include "spice/cache.hpp"
#include "spice/results.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

// Places off the study's grid where a review measured the flow step over its
// share. They stay in the study, so the step control is judged on them too.
struct ListedPlace {
    const char* cell;
    const char* group;
    double slew_ns, load_pf;
};
const ListedPlace listed_places[] = {
    // design review section 6, W2: rise transition at (1, 1, -1, -1), 0.114 of the bound
    {"sky130_fd_sc_hd__inv_1", "A->Y negative_unate", 0.162, 0.00356533},
};

// smallest, middle and largest load of the kit's index
std::vector<double> study_loads(const Grid& kit_index) {
    const auto& loads = kit_index.loads_pf;
    return {loads.front(), loads[loads.size() / 2], loads.back()};
}

ArcBench deck_bench(const std::string& cell, const Recognition& recognition, const json& deck) {
    const auto g = deck.at("group").get<std::size_t>();
    const auto s = deck.at("state").get<std::size_t>();
    if (g >= recognition.groups.size() || s >= recognition.groups[g].states.size())
        throw std::runtime_error(cell + ": time-step deck " + deck.at("hash").get<std::string>() +
                                 " names a group or state that recognition does not hold");
    const TimingGroup& group = recognition.groups[g];
    ArcBench bench = make_bench(cell, group, group.states[s]);
    for (const auto& point : deck.at("points")) bench.points.push_back({point.get<std::array<double, 4>>()});
    bench.slews_ns = deck.at("slews_ns").get<std::vector<double>>();
    bench.loads_pf = deck.at("loads_pf").get<std::vector<double>>();
    if (!deck.at("max_step_s").is_null()) bench.max_step_s = deck.at("max_step_s").get<double>();
    return bench;
}

std::string share_text(double share) { return share < 0.0 ? "     -" : format_number_as("%.4f", share); }

std::string padded(const std::string& text, std::size_t width) {
    return text.size() < width ? text + std::string(width - text.size(), ' ') : text + " ";
}

}  // namespace

// ----------------------------------------------------------------------------
// decks of one cell
// ----------------------------------------------------------------------------

void stage_timestep(const Workspace& ws, const std::string& cell) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const json sweep = ws.read_json(ws.work(cell) + "/sweep.json");
    const std::string flow_template = ws.deck_template("arc.sp");
    const std::string reference_template = with_step_options(flow_template, reference_options);
    std::vector<std::array<double, 4>> points;
    for (const StudyPoint& point : study_points()) points.push_back(point.coded);

    std::string flow_options;
    {
        std::istringstream deck(flow_template);
        for (std::string line; std::getline(deck, line);)
            if (line.rfind(".option", 0) == 0 && line.find("reltol=") != std::string::npos) flow_options = line;
    }

    json study = {{"cell", cell},
                  {"flow_options", flow_options},
                  {"reference_step_s", reference_step_s},
                  {"reference_options", reference_options},
                  {"points", points},
                  {"groups", json::array()},
                  {"decks", json::array()}};
    std::vector<std::string> runs;
    auto emit = [&](const ArcBench& bench, std::size_t g, int s, const char* step) {
        const bool reference = std::string(step) == "reference";
        const std::string hash = ws.emit_deck(write_arc_deck(reference ? reference_template : flow_template, sub, bench,
                                                             factors, ws.deck_context(), ws.conditions));
        json points_json = json::array();
        for (const auto& point : bench.points) points_json.push_back(point.coded);
        study["decks"].push_back({{"hash", hash}, {"group", g}, {"state", s}, {"step", step},
                                  {"window", bench.edges ? "windowed" : "fixed"},
                                  {"max_step_s", bench.max_step_s ? json(*bench.max_step_s) : json(nullptr)},
                                  {"points", points_json}, {"slews_ns", bench.slews_ns},
                                  {"loads_pf", bench.loads_pf}});
        if (!ws.has_results(hash)) runs.push_back(hash);
    };

    for (std::size_t g = 0; g < recognition.groups.size(); ++g) {
        const TimingGroup& group = recognition.groups[g];
        Grid index;
        const auto states = nominal_states(ws, sub, cell, group, g, sweep, factors, index);
        const std::vector<int> used = states_used(slowest_state(states));
        const Grid kit_index = grid_from(sweep.at("groups").at(g).at("kit_index"));
        const std::vector<double> loads = study_loads(kit_index);
        std::vector<double> max_steps;
        for (double slew : kit_index.slews_ns) max_steps.push_back(pass_window(slew, loads.front(), ws.conditions).max_step_s);
        study["groups"].push_back({{"label", group_label(group)}, {"states", used}, {"slews_ns", kit_index.slews_ns},
                                   {"max_step_s", max_steps}, {"loads_pf", loads}});

        for (int s : used) {
            const ArcBench base = make_bench(cell, group, group.states.at(static_cast<std::size_t>(s)));

            // flow step, windowed as the table runs are, one deck per state
            ArcBench flow = base;
            for (const auto& point : points) flow.points.push_back({point});
            flow.slews_ns = kit_index.slews_ns;
            flow.loads_pf = loads;
            apply_windows(ws, cell, g, static_cast<std::size_t>(s), flow);
            emit(flow, g, s, "flow");

            // The reference runs the fixed window, because the windowed rule
            // follows the nominal sweep, whose edge times move with the flow's
            // step control. Its decks then stay cached when that control changes.
            // Each holds one point and as many slews as keep it to a few
            // minutes: at 0.25 ps one pass at the largest kit load of bufinv_8
            // (0.94 pF, a 190 ns window) takes three minutes.
            for (const auto& point : points)
                for (const auto& slews : slew_groups(kit_index.slews_ns, loads, ws.conditions)) {
                    ArcBench reference = base;
                    reference.points = {FactorPoint{point}};
                    reference.slews_ns = slews;
                    reference.loads_pf = loads;
                    reference.max_step_s = reference_step_s;
                    emit(reference, g, s, "reference");
                }

            // listed places, every point in one deck of each step
            for (const ListedPlace& place : listed_places) {
                if (cell != place.cell || group_label(group) != place.group) continue;
                ArcBench listed = flow;
                listed.slews_ns = {place.slew_ns};
                listed.loads_pf = {place.load_pf};
                emit(listed, g, s, "flow");
                ArcBench reference = base;
                reference.points = flow.points;
                reference.slews_ns = listed.slews_ns;
                reference.loads_pf = listed.loads_pf;
                reference.max_step_s = reference_step_s;
                emit(reference, g, s, "reference");
            }
        }
    }

    ws.write_json(ws.work(cell) + "/timestep.json", study);
    std::sort(runs.begin(), runs.end());
    runs.erase(std::unique(runs.begin(), runs.end()), runs.end());
    ws.write_runs(ws.work(cell) + "/timestep.runs", runs);
    std::cout << cell << ": " << study["decks"].size() << " time-step decks, " << runs.size() << " to run\n";
}

// ----------------------------------------------------------------------------
// report over the cells
// ----------------------------------------------------------------------------

void stage_timestep_report(const Workspace& ws, const std::vector<std::string>& cells) {
    std::vector<StepCase> cases;
    std::vector<std::string> hashes;
    std::string flow_options;
    std::map<double, double> max_step_of_slew;
    std::string command = "approxeffort timestep-report";
    for (const auto& cell : cells) command += " " + cell;

    for (const auto& cell : cells) {
        const Recognition recognition = load_recognition(ws, cell);
        const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
        const FactorTable factors = load_factors(ws);
        const json study = ws.read_json(ws.work(cell) + "/timestep.json");
        if (study.at("decks").empty()) throw std::runtime_error(cell + ": time-step study has no decks");
        if (study.at("reference_options").get<std::string>() != reference_options)
            throw std::runtime_error(cell + ": time-step decks were written with reference options '" +
                                     study.at("reference_options").get<std::string>() + "'; write them again");

        // one flow step control over every cell
        const std::string options = study.at("flow_options").get<std::string>();
        if (flow_options.empty()) flow_options = options;
        if (options != flow_options)
            throw std::runtime_error(cell + ": time-step flow decks ran with '" + options + "', other cells with '" +
                                     flow_options + "'");
        for (const auto& group : study.at("groups")) {
            const auto slews = group.at("slews_ns").get<std::vector<double>>();
            const auto steps = group.at("max_step_s").get<std::vector<double>>();
            if (slews.size() != steps.size())
                throw std::runtime_error(cell + ": time-step groups give " + std::to_string(steps.size()) +
                                         " maximum steps for " + std::to_string(slews.size()) + " slews");
            for (std::size_t i = 0; i < slews.size(); ++i) {
                const auto known = max_step_of_slew.find(slews[i]);
                if (known != max_step_of_slew.end() && known->second != steps[i])
                    throw std::runtime_error(cell + ": time-step flow decks ran another maximum step at " +
                                             format_number_as("%g", slews[i]) + " ns");
                max_step_of_slew[slews[i]] = steps[i];
            }
        }

        for (const auto& deck : study.at("decks")) {
            const std::string hash = deck.at("hash").get<std::string>();
            const std::string step = deck.at("step").get<std::string>();
            if (step != "flow" && step != "reference")
                throw std::runtime_error(cell + ": time-step deck " + hash + " has step '" + step + "'");
            const ArcBench bench = deck_bench(cell, recognition, deck);
            const ArcResults results = read_arc_results_file(ws.results(hash), sub, bench, factors, ws.conditions);
            hashes.push_back(hash);

            const TimingGroup& group = recognition.groups[deck.at("group").get<std::size_t>()];
            StepDeck rows_of;
            rows_of.hash = hash;
            rows_of.cell = cell;
            rows_of.group = group_label(group);
            rows_of.state = state_label(group.states[deck.at("state").get<std::size_t>()]);
            rows_of.reference = step == "reference";
            for (const FactorPoint& point : bench.points) rows_of.points.push_back(point.coded);
            rows_of.slews_ns = bench.slews_ns;
            rows_of.loads_pf = bench.loads_pf;
            add_step_rows(cases, rows_of, results.rows);
        }
    }

    const StepStudy result = study_time_step(cases);
    const std::vector<std::size_t> over = points_over(result);
    std::vector<double> slews_over;
    for (std::size_t s = 0; s < result.slews_ns.size(); ++s)
        if (result.single_per_slew[s].share > time_step_share) slews_over.push_back(result.slews_ns[s]);

    // maximum step of each slew, from pass_window at a listed place's slew
    std::vector<double> max_steps;
    for (double slew : result.slews_ns) {
        const auto known = max_step_of_slew.find(slew);
        max_steps.push_back(known != max_step_of_slew.end() ? known->second
                                                            : pass_window(slew, 1e-3, ws.conditions).max_step_s);
    }

    // run digest
    std::sort(hashes.begin(), hashes.end());
    std::string hash_list;
    for (const auto& hash : hashes) hash_list += hash + "\n";
    const std::string run = sha256_hex(hash_list);
    const DeckContext context = ws.deck_context();

    // text report
    std::ostringstream text;
    text << "approxeffort time-step study, flow step against a " << format_number_as("%g", reference_step_s * 1e12)
         << " ps maximum step\n"
         << "Generated file, do not edit: written by " << command << " under make study-timestep.\n"
         << context.ngspice << ", kit models and netlist sha256 " << context.kit_digest << "\n"
         << "run sha256 " << run << " over " << hashes.size() << " decks, " << result.cases
         << " bench positions, " << result.points.size() << " factor points\n\n"
         << "Flow step: " << flow_options << ", maximum step per slew as listed below, windowed passes.\n"
         << "Reference: " << reference_options << ", maximum step " << format_number_as("%g", reference_step_s * 1e12)
         << " ps, fixed window. Its options are its own, so a\n"
         << "change of the flow's step control leaves the reference decks and their results as they are.\n\n"
         << "Shares are of the bound (5% or 2 ps, whichever is larger) at the reference. A single share compares\n"
         << "one figure of one run; a shift share compares T(x) - T(0) from nominal to the point x.\n"
         << "The time step may use " << share_text(time_step_share) << " of the bound in a single run.\n"
         << "The shift-check threshold (0.20 plus the shift share) takes the worst shift share at x1=+1 and\n"
         << "x2=+1, the axial points the shift check compares; the cube and coded-2 shift shares are given\n"
         << "beside it, because no shift check compares those points.\n"
         << "Each group runs the kit's seven slews at its smallest, middle and largest kit load. Places that a\n"
         << "review found over the share run beside them:";
    for (const ListedPlace& place : listed_places)
        text << "\n  " << place.cell << " " << place.group << " at " << format_number_as("%g", place.slew_ns) << " ns, "
             << format_number_as("%g", place.load_pf) << " pF";
    text << "\n";

    text << "\nWorst single share per point\n"
         << "  point              kind      share   where\n";
    for (std::size_t p = 0; p < result.points.size(); ++p)
        text << "  " << padded(point_name(result.points[p].coded), 19) << padded(kind_name(result.points[p].kind), 10)
             << share_text(result.single_per_point[p].share) << "  " << result.single_per_point[p].where() << "\n";
    text << "\nWorst shift share per point, from nominal\n"
         << "  point              kind      share   where\n";
    for (std::size_t p = 1; p < result.points.size(); ++p)
        text << "  " << padded(point_name(result.points[p].coded), 19) << padded(kind_name(result.points[p].kind), 10)
             << share_text(result.shift_per_point[p].share) << "  " << result.shift_per_point[p].where() << "\n";

    for (const bool single : {true, false}) {
        text << "\n" << (single ? "Single share per slew and point" : "Shift share per slew and point") << "\n"
             << "  slew ns   ";
        for (std::size_t p = single ? 0 : 1; p < result.points.size(); ++p)
            text << "  " << padded("p" + std::to_string(p), 6);
        text << "\n";
        for (std::size_t s = 0; s < result.slews_ns.size(); ++s) {
            text << "  " << format_number_as("%-10.6g", result.slews_ns[s]);
            for (std::size_t p = single ? 0 : 1; p < result.points.size(); ++p)
                text << "  " << share_text((single ? result.single_table : result.shift_table)[s][p].share);
            text << "\n";
        }
    }
    text << "  points:";
    for (std::size_t p = 0; p < result.points.size(); ++p)
        text << (p % 5 == 0 && p ? "\n         " : "") << " p" << p << " " << point_name(result.points[p].coded)
             << (p + 1 < result.points.size() ? "," : "\n");

    for (const bool single : {true, false}) {
        text << "\n" << (single ? "Worst single share per slew, over every point" : "Worst shift share per slew, over every point")
             << "\n"
             << "  slew ns     max step ps  share   where\n";
        for (std::size_t s = 0; s < result.slews_ns.size(); ++s) {
            const StepWorst& worst = single ? result.single_per_slew[s] : result.shift_per_slew[s];
            text << "  " << format_number_as("%-10.6g", result.slews_ns[s]) << "  "
                 << format_number_as("%11g", max_steps[s] * 1e12) << "  " << share_text(worst.share) << "  "
                 << worst.where() << "\n";
        }
    }

    text << "\nWorst single share            " << share_text(result.single.share) << "  " << result.single.where() << "\n"
         << "Shift share of the threshold  " << share_text(result.shift_axial.share) << "  " << result.shift_axial.where()
         << "\n"
         << "Shift share at cube points    " << share_text(result.shift_cube.share) << "  " << result.shift_cube.where()
         << "\n"
         << "Shift share at coded 2        " << share_text(result.shift_coded_2.share) << "  "
         << result.shift_coded_2.where() << "\n"
         << "Points over the single share of " << share_text(time_step_share) << ": ";
    if (over.empty()) text << "none";
    for (std::size_t i = 0; i < over.size(); ++i) text << (i ? ", " : "") << point_name(result.points[over[i]].coded);
    text << "\nSlews over the single share of " << share_text(time_step_share) << ": ";
    if (slews_over.empty()) text << "none";
    for (std::size_t i = 0; i < slews_over.size(); ++i) text << (i ? ", " : "") << format_number_as("%g ns", slews_over[i]);
    text << "\n";
    write_text(ws.root + "/reports/time_step.txt", text.str());

    // json report
    json per_point = json::array();
    for (std::size_t p = 0; p < result.points.size(); ++p)
        per_point.push_back({{"point", result.points[p].coded},
                             {"name", point_name(result.points[p].coded)},
                             {"kind", kind_name(result.points[p].kind)},
                             {"single_share", result.single_per_point[p].share},
                             {"single_at", result.single_per_point[p].where()},
                             {"shift_share", p ? json(result.shift_per_point[p].share) : json(nullptr)},
                             {"shift_at", p ? json(result.shift_per_point[p].where()) : json(nullptr)},
                             {"within_share", result.single_per_point[p].share <= time_step_share}});
    json per_slew = json::array();
    for (std::size_t s = 0; s < result.slews_ns.size(); ++s) {
        json points = json::array();
        for (std::size_t p = 0; p < result.points.size(); ++p)
            points.push_back({{"name", point_name(result.points[p].coded)},
                              {"single_share", result.single_table[s][p].share},
                              {"single_at", result.single_table[s][p].where()},
                              {"shift_share", p ? json(result.shift_table[s][p].share) : json(nullptr)},
                              {"shift_at", p ? json(result.shift_table[s][p].where()) : json(nullptr)}});
        per_slew.push_back({{"slew_ns", result.slews_ns[s]},
                            {"max_step_s", max_steps[s]},
                            {"single_share", result.single_per_slew[s].share},
                            {"single_at", result.single_per_slew[s].where()},
                            {"shift_share", result.shift_per_slew[s].share},
                            {"shift_at", result.shift_per_slew[s].where()},
                            {"within_share", result.single_per_slew[s].share <= time_step_share},
                            {"points", points}});
    }
    json names_over = json::array();
    for (std::size_t p : over) names_over.push_back(point_name(result.points[p].coded));
    const json report = {{"generated_by", command},
                         {"run", run},
                         {"ngspice", context.ngspice},
                         {"kit_digest", context.kit_digest},
                         {"cells", cells},
                         {"decks", hashes.size()},
                         {"positions", result.cases},
                         {"flow_options", flow_options},
                         {"reference_options", reference_options},
                         {"reference_step_s", reference_step_s},
                         {"share_limit", time_step_share},
                         {"single_share_worst", result.single.share},
                         {"single_at", result.single.where()},
                         {"within_share", over.empty()},
                         {"points_over", names_over},
                         {"shift_share_worst", result.shift_axial.share},
                         {"shift_at", result.shift_axial.where()},
                         {"shift_share_points", {"x1=+1", "x2=+1"}},
                         {"shift_share_cube_worst", result.shift_cube.share},
                         {"shift_cube_at", result.shift_cube.where()},
                         {"shift_share_coded_2_worst", result.shift_coded_2.share},
                         {"shift_coded_2_at", result.shift_coded_2.where()},
                         {"per_point", per_point},
                         {"per_slew", per_slew}};
    ws.write_json(ws.root + "/reports/time_step.json", report);
    std::cout << "time-step study: worst single share " << share_text(result.single.share)
              << ", shift share of the threshold " << share_text(result.shift_axial.share) << ", points over "
              << share_text(time_step_share) << ": " << over.size() << "\n";
}

}  // namespace approxeffort
