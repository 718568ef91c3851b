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
#include <tuple>

#include "fit/states.hpp"
#include "study/time_step.hpp"
#include "spice/cache.hpp"
#include "spice/results.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

const std::array<double, 4> nominal_point{0, 0, 0, 0};
const std::array<double, 4> x1_point{1, 0, 0, 0};
const std::array<double, 4> x2_point{0, 1, 0, 0};

StepPoint step_point(const std::array<double, 4>& coded) {
    if (coded == nominal_point) return StepPoint::nominal;
    if (coded == x1_point) return StepPoint::x1;
    if (coded == x2_point) return StepPoint::x2;
    throw std::runtime_error("time-step deck holds a factor point outside the study");
}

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

std::string share_text(double share) { return format_number_as("%.4f", share); }

}  // namespace

// ----------------------------------------------------------------------------
// decks of one cell
// ----------------------------------------------------------------------------

void stage_timestep(const Workspace& ws, const std::string& cell) {
    const Recognition recognition = load_recognition(ws, cell);
    const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
    const FactorTable factors = load_factors(ws);
    const json sweep = ws.read_json(ws.work(cell) + "/sweep.json");
    const std::string deck_template = ws.deck_template("arc.sp");
    const std::vector<std::array<double, 4>> points{nominal_point, x1_point, x2_point};

    json study = {{"cell", cell}, {"reference_step_s", reference_step_s}, {"points", points},
                  {"groups", json::array()}, {"decks", json::array()}};
    std::vector<std::string> runs;
    auto emit = [&](const ArcBench& bench, std::size_t g, int s, const char* step) {
        const std::string hash =
            ws.emit_deck(write_arc_deck(deck_template, sub, bench, factors, ws.deck_context(), ws.conditions));
        json points_json = json::array();
        for (const auto& point : bench.points) points_json.push_back(point.coded);
        study["decks"].push_back({{"hash", hash}, {"group", g}, {"state", s}, {"step", step},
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
        study["groups"].push_back({{"label", group_label(group)}, {"states", used},
                                   {"slews_ns", kit_index.slews_ns}, {"loads_pf", loads}});

        for (int s : used) {
            const ArcBench base = make_bench(cell, group, group.states.at(static_cast<std::size_t>(s)));

            // flow step, one deck per state
            ArcBench flow = base;
            for (const auto& point : points) flow.points.push_back({point});
            flow.slews_ns = kit_index.slews_ns;
            flow.loads_pf = loads;
            emit(flow, g, s, "flow");

            // The reference decks hold one point and as many slews as keep a
            // deck to a few minutes. At 0.25 ps one pass at the largest kit
            // load of bufinv_8 (0.94 pF, a 190 ns window) takes three minutes.
            for (const auto& point : points)
                for (const auto& slews : slew_groups(kit_index.slews_ns, loads, ws.conditions)) {
                    ArcBench reference = base;
                    reference.points = {FactorPoint{point}};
                    reference.slews_ns = slews;
                    reference.loads_pf = loads;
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
    using Key = std::tuple<std::size_t, std::size_t, std::size_t, std::size_t>;  // group, state, slew, load
    std::vector<StepCase> cases;
    std::vector<std::string> hashes;
    std::string command = "approxeffort timestep-report";
    for (const auto& cell : cells) command += " " + cell;

    for (const auto& cell : cells) {
        const Recognition recognition = load_recognition(ws, cell);
        const Subcircuit sub = read_subcircuit(ws.kit.netlist, cell);
        const FactorTable factors = load_factors(ws);
        const json study = ws.read_json(ws.work(cell) + "/timestep.json");
        if (study.at("decks").empty()) throw std::runtime_error(cell + ": time-step study has no decks");

        std::map<Key, StepCase> positions;
        for (const auto& deck : study.at("decks")) {
            const std::string hash = deck.at("hash").get<std::string>();
            const std::string step = deck.at("step").get<std::string>();
            if (step != "flow" && step != "reference")
                throw std::runtime_error(cell + ": time-step deck " + hash + " has step '" + step + "'");
            const ArcBench bench = deck_bench(cell, recognition, deck);
            const ArcResults results = read_arc_results_file(ws.results(hash), sub, bench, factors, ws.conditions);
            hashes.push_back(hash);

            const TimingGroup& group = recognition.groups[deck.at("group").get<std::size_t>()];
            const auto state_index = deck.at("state").get<std::size_t>();
            const std::size_t per_point = bench.slews_ns.size() * bench.loads_pf.size();
            for (const ArcRow& row : results.rows) {
                if (!row.ok) {
                    std::string messages;
                    for (const auto& message : row.messages) messages += "\n    " + message;
                    throw std::runtime_error("deck " + hash + " (" + bench.label + ") pass " +
                                             std::to_string(row.pass) + " at " + format_number_as("%g", row.slew_ns) + " ns, " +
                                             format_number_as("%g", row.load_pf) + " pF failed: " + row.failure + messages);
                }

                // position from the pass order, which the reader has checked
                const auto pass = static_cast<std::size_t>(row.pass);
                const StepPoint point = step_point(bench.points[pass / per_point].coded);
                const double slew = bench.slews_ns[(pass % per_point) / bench.loads_pf.size()];
                const double load = bench.loads_pf[pass % bench.loads_pf.size()];
                const auto& group_entry = study.at("groups").at(deck.at("group").get<std::size_t>());
                const Key key{deck.at("group").get<std::size_t>(), state_index,
                              position(group_entry.at("slews_ns").get<std::vector<double>>(), slew),
                              position(group_entry.at("loads_pf").get<std::vector<double>>(), load)};

                StepCase& item = positions[key];
                item.cell = cell;
                item.group = group_label(group);
                item.state = state_label(group.states[state_index]);
                item.slew_ns = slew;
                item.load_pf = load;
                auto& side = step == "flow" ? item.flow : item.reference;
                if (side.count(point))
                    throw std::runtime_error("deck " + hash + " (" + bench.label + ") repeats " + point_name(point) +
                                             " at " + format_number_as("%g", slew) + " ns, " + format_number_as("%g", load) + " pF");
                side[point] = {row.rise_delay_s, row.rise_transition_s, row.fall_delay_s, row.fall_transition_s};
            }
        }
        for (auto& [key, item] : positions) cases.push_back(item);
    }

    const StepStudy result = study_time_step(cases);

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
         << " bench positions\n\n"
         << "Shares are of the bound (5% or 2 ps, whichever is larger) at the reference. A single share compares\n"
         << "one figure of one run; a shift share compares the shift from nominal to x1 = +1 or x2 = +1.\n"
         << "The time step may use " << share_text(time_step_share) << " of the bound in a single run.\n";
    for (const auto& [title, single] : {std::pair<const char*, bool>{"Worst single share per slew", true},
                                        std::pair<const char*, bool>{"Worst shift share per slew", false}}) {
        text << "\n" << title << "\n"
             << "  slew ns     share   where\n";
        for (const StepSlew& slew : result.per_slew) {
            const StepWorst& worst = single ? slew.single : slew.shift;
            text << "  " << format_number_as("%-10.6g", slew.slew_ns) << "  " << share_text(worst.share) << "  " << worst.where()
                 << "\n";
        }
    }
    std::vector<std::string> over;
    for (const StepSlew& slew : result.per_slew)
        if (slew.single.share > time_step_share) over.push_back(format_number_as("%g ns", slew.slew_ns));
    text << "\nWorst single share  " << share_text(result.single.share) << "  " << result.single.where() << "\n"
         << "Worst shift share   " << share_text(result.shift.share) << "  " << result.shift.where() << "\n"
         << "Slews over the single share of " << share_text(time_step_share) << ": ";
    if (over.empty()) text << "none";
    for (std::size_t i = 0; i < over.size(); ++i) text << (i ? ", " : "") << over[i];
    text << "\n";
    write_text(ws.root + "/reports/time_step.txt", text.str());

    // json report
    json per_slew = json::array();
    for (const StepSlew& slew : result.per_slew)
        per_slew.push_back({{"slew_ns", slew.slew_ns},
                            {"single_share", slew.single.share},
                            {"single_at", slew.single.where()},
                            {"shift_share", slew.shift.share},
                            {"shift_at", slew.shift.where()},
                            {"within_share", slew.single.share <= time_step_share}});
    const json report = {{"generated_by", command},
                         {"run", run},
                         {"ngspice", context.ngspice},
                         {"kit_digest", context.kit_digest},
                         {"cells", cells},
                         {"decks", hashes.size()},
                         {"positions", result.cases},
                         {"reference_step_s", reference_step_s},
                         {"share_limit", time_step_share},
                         {"single_share_worst", result.single.share},
                         {"single_at", result.single.where()},
                         {"shift_share_worst", result.shift.share},
                         {"shift_at", result.shift.where()},
                         {"per_slew", per_slew}};
    ws.write_json(ws.root + "/reports/time_step.json", report);
    std::cout << "time-step study: worst single share " << share_text(result.single.share) << ", worst shift share "
              << share_text(result.shift.share) << ", slews over " << share_text(time_step_share) << ": "
              << over.size() << "\n";
}

}  // namespace approxeffort
