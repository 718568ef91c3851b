// ============================================================================
// time_step.cpp : flow step against a 0.25 ps reference step
// ============================================================================
#include "study/time_step.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "spice/sweep_plan.hpp"

namespace approxeffort {

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string position(const std::string& cell, const std::string& group, const std::string& state, double slew_ns,
                     double load_pf) {
    return cell + " " + group + " [" + state + "] at " + number(slew_ns) + " ns, " + number(load_pf) + " pF";
}

std::string position(const StepCase& item) {
    return position(item.cell, item.group, item.state, item.slew_ns, item.load_pf);
}

const StepFigures& figures_at(const StepCase& item, const std::map<Coded, StepFigures>& side, const Coded& point,
                              const char* step) {
    const auto found = side.find(point);
    if (found == side.end())
        throw std::runtime_error(position(item) + ": the " + step + " step has no figures at " + point_name(point));
    for (std::size_t figure = 0; figure < found->second.size(); ++figure)
        if (!std::isfinite(found->second[figure]))
            throw std::runtime_error(position(item) + ": the " + step + " step's " + figure_name(figure) + " at " +
                                     point_name(point) + " is not a number");
    return found->second;
}

void keep_worst(StepWorst& worst, double share, const StepCase& item, std::size_t figure, const Coded& point) {
    if (share <= worst.share) return;
    worst.share = share;
    worst.cell = item.cell;
    worst.group = item.group;
    worst.state = item.state;
    worst.slew_ns = item.slew_ns;
    worst.load_pf = item.load_pf;
    worst.figure = figure_name(figure);
    worst.point = point_name(point);
}

void keep_worst(StepWorst& worst, const StepWorst& other) {
    if (other.share > worst.share) worst = other;
}

std::size_t slew_place(std::vector<double>& slews, double slew_ns) {
    std::size_t place = 0;
    while (place < slews.size() && slews[place] < slew_ns && !same_value(slews[place], slew_ns)) ++place;
    if (place == slews.size() || !same_value(slews[place], slew_ns))
        slews.insert(slews.begin() + static_cast<std::ptrdiff_t>(place), slew_ns);
    return place;
}

}  // namespace

// ----------------------------------------------------------------------------
// deck text and reference decks
// ----------------------------------------------------------------------------

std::string with_step_options(const std::string& deck_template, const std::string& options) {
    std::istringstream in(deck_template);
    std::string line, text;
    int found = 0;
    while (std::getline(in, line)) {
        if (line.rfind(".option", 0) == 0 && line.find("reltol=") != std::string::npos) {
            line = options;
            ++found;
        }
        text += line + "\n";
    }
    if (found != 1)
        throw std::runtime_error("deck template holds " + std::to_string(found) +
                                 " .option lines that set reltol, where exactly one is needed");
    return text;
}

std::vector<std::vector<double>> slew_groups(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                                             const Conditions& conditions, double step_s, double max_steps) {
    if (slews_ns.empty() || loads_pf.empty()) throw std::runtime_error("slew groups need slews and loads");
    if (!(step_s > 0.0) || !(max_steps > 0.0)) throw std::runtime_error("slew groups need a positive step and limit");
    std::vector<std::vector<double>> groups;
    double steps_in_group = 0.0;
    for (double slew : slews_ns) {
        double steps = 0.0;
        for (double load : loads_pf) {
            const PassWindow window = pass_window(slew, load, conditions);
            steps += (window.first_stop() + window.second_stop()) / step_s;
        }
        if (groups.empty() || steps_in_group + steps > max_steps) {
            groups.emplace_back();
            steps_in_group = 0.0;
        }
        groups.back().push_back(slew);
        steps_in_group += steps;
    }
    return groups;
}

// ----------------------------------------------------------------------------
// factor points
// ----------------------------------------------------------------------------

const std::vector<StudyPoint>& study_points() {
    static const std::vector<StudyPoint> points{
        {{0, 0, 0, 0}, PointKind::nominal},    {{1, 0, 0, 0}, PointKind::axial},
        {{0, 1, 0, 0}, PointKind::axial},      {{1, 1, -1, -1}, PointKind::cube},
        {{-1, -1, 1, 1}, PointKind::cube},     {{1, 1, 1, 1}, PointKind::cube},
        {{-1, -1, -1, -1}, PointKind::cube},   {{2, 2, 2, 2}, PointKind::coded_2},
        {{2, -2, 2, -2}, PointKind::coded_2},  {{-2, 2, -2, 2}, PointKind::coded_2}};
    return points;
}

std::size_t study_point_index(const Coded& coded) {
    const auto& points = study_points();
    for (std::size_t p = 0; p < points.size(); ++p)
        if (points[p].coded == coded) return p;
    throw std::runtime_error("factor point " + point_name(coded) + " is outside the time-step study");
}

std::string point_name(const Coded& coded) {
    if (coded == Coded{0, 0, 0, 0}) return "nominal";
    if (coded == Coded{1, 0, 0, 0}) return "x1=+1";
    if (coded == Coded{0, 1, 0, 0}) return "x2=+1";
    std::string name = "(";
    for (std::size_t k = 0; k < coded.size(); ++k) name += (k ? ", " : "") + number(coded[k]);
    return name + ")";
}

const char* kind_name(PointKind kind) {
    switch (kind) {
        case PointKind::nominal: return "nominal";
        case PointKind::axial: return "axial";
        case PointKind::cube: return "cube";
        case PointKind::coded_2: return "coded 2";
    }
    throw std::runtime_error("unknown kind of study point");
}

const char* figure_name(std::size_t figure) {
    static const char* names[] = {"rise delay", "rise transition", "fall delay", "fall transition"};
    if (figure >= 4) throw std::runtime_error("figure " + std::to_string(figure) + " does not exist");
    return names[figure];
}

std::string StepWorst::where() const {
    if (!judged()) return "none";
    return position(cell, group, state, slew_ns, load_pf) + ", " + figure + " at " + point;
}

// ----------------------------------------------------------------------------
// deck rows
// ----------------------------------------------------------------------------

void add_step_rows(std::vector<StepCase>& cases, const StepDeck& deck, const std::vector<ArcRow>& rows) {
    const std::string name = "time-step deck " + deck.hash + " (" + deck.cell + " " + deck.group + " [" + deck.state + "])";
    if (deck.points.empty() || deck.slews_ns.empty() || deck.loads_pf.empty())
        throw std::runtime_error(name + " has no points, slews or loads");
    for (const Coded& point : deck.points) study_point_index(point);
    const std::size_t per_point = deck.slews_ns.size() * deck.loads_pf.size();
    const std::size_t passes = deck.points.size() * per_point;
    if (rows.size() != passes)
        throw std::runtime_error(name + " has " + std::to_string(rows.size()) + " rows for " + std::to_string(passes) +
                                 " passes");

    for (std::size_t pass = 0; pass < rows.size(); ++pass) {
        const ArcRow& row = rows[pass];
        const Coded& point = deck.points[pass / per_point];
        const double slew = deck.slews_ns[(pass % per_point) / deck.loads_pf.size()];
        const double load = deck.loads_pf[pass % deck.loads_pf.size()];
        const std::string place = " pass " + std::to_string(pass) + " at " + point_name(point) + ", " + number(slew) +
                                  " ns, " + number(load) + " pF";
        if (row.pass != static_cast<int>(pass) || row.point != static_cast<int>(pass / per_point) ||
            !same_value(row.slew_ns, slew) || !same_value(row.load_pf, load))
            throw std::runtime_error(name + place + ": the row holds pass " + std::to_string(row.pass) + " at " +
                                     number(row.slew_ns) + " ns, " + number(row.load_pf) + " pF");
        if (!row.ok) {
            std::string messages;
            for (const auto& message : row.messages) messages += "\n    " + message;
            throw std::runtime_error(name + place + " failed: " + row.failure + messages);
        }

        // case of the bench position
        auto item = cases.begin();
        while (item != cases.end() && !(item->cell == deck.cell && item->group == deck.group &&
                                         item->state == deck.state && same_value(item->slew_ns, slew) &&
                                         same_value(item->load_pf, load)))
            ++item;
        if (item == cases.end()) {
            StepCase added;
            added.cell = deck.cell;
            added.group = deck.group;
            added.state = deck.state;
            added.slew_ns = slew;
            added.load_pf = load;
            cases.push_back(added);
            item = cases.end() - 1;
        }
        auto& side = deck.reference ? item->reference : item->flow;
        if (side.count(point))
            throw std::runtime_error(name + place + ": the " + (deck.reference ? "reference" : "flow") +
                                     " step already has figures there");
        side[point] = {row.rise_delay_s, row.rise_transition_s, row.fall_delay_s, row.fall_transition_s};
    }
}

// ----------------------------------------------------------------------------
// shares
// ----------------------------------------------------------------------------

double single_share(double flow_s, double reference_s, const AccuracyBound& bound) {
    if (!std::isfinite(flow_s) || !std::isfinite(reference_s))
        throw std::runtime_error("time-step share of a figure that is not a number");
    return std::fabs(flow_s - reference_s) / bound.at(Time::seconds(reference_s)).in_seconds();
}

double shift_share(double flow_x_s, double flow_nominal_s, double reference_x_s, double reference_nominal_s,
                   const AccuracyBound& bound) {
    if (!std::isfinite(flow_x_s) || !std::isfinite(flow_nominal_s) || !std::isfinite(reference_x_s) ||
        !std::isfinite(reference_nominal_s))
        throw std::runtime_error("time-step shift share of a figure that is not a number");
    const double flow_shift = flow_x_s - flow_nominal_s;
    const double reference_shift = reference_x_s - reference_nominal_s;
    return std::fabs(flow_shift - reference_shift) / bound.at(Time::seconds(reference_x_s)).in_seconds();
}

StepStudy study_time_step(const std::vector<StepCase>& cases, const AccuracyBound& bound) {
    if (cases.empty()) throw std::runtime_error("time-step study has no cases");
    StepStudy study;
    study.points = study_points();
    const std::size_t point_count = study.points.size();
    const Coded nominal = study.points.front().coded;

    // slews first, so each case finds its row
    for (const StepCase& item : cases) {
        if (!(std::isfinite(item.slew_ns) && item.slew_ns > 0.0) || !(std::isfinite(item.load_pf) && item.load_pf > 0.0))
            throw std::runtime_error(position(item) + ": slew and load must be positive");
        for (const auto* side : {&item.flow, &item.reference})
            for (const auto& [point, figures] : *side) {
                (void)figures;
                study_point_index(point);
            }
        slew_place(study.slews_ns, item.slew_ns);
    }
    study.single_table.assign(study.slews_ns.size(), std::vector<StepWorst>(point_count));
    study.shift_table.assign(study.slews_ns.size(), std::vector<StepWorst>(point_count));

    for (const StepCase& item : cases) {
        const std::size_t s = slew_place(study.slews_ns, item.slew_ns);
        const StepFigures& flow_nominal = figures_at(item, item.flow, nominal, "flow");
        const StepFigures& reference_nominal = figures_at(item, item.reference, nominal, "reference");
        for (std::size_t p = 0; p < point_count; ++p) {
            const Coded& point = study.points[p].coded;
            const StepFigures& flow = figures_at(item, item.flow, point, "flow");
            const StepFigures& reference = figures_at(item, item.reference, point, "reference");
            for (std::size_t figure = 0; figure < flow.size(); ++figure) {
                keep_worst(study.single_table[s][p], single_share(flow[figure], reference[figure], bound), item, figure,
                           point);

                // shift from nominal
                if (study.points[p].kind == PointKind::nominal) continue;
                keep_worst(study.shift_table[s][p],
                           shift_share(flow[figure], flow_nominal[figure], reference[figure], reference_nominal[figure],
                                       bound),
                           item, figure, point);
            }
        }
        ++study.cases;
    }

    // worst per slew, per point, per kind and over all
    study.single_per_slew.assign(study.slews_ns.size(), {});
    study.shift_per_slew.assign(study.slews_ns.size(), {});
    study.single_per_point.assign(point_count, {});
    study.shift_per_point.assign(point_count, {});
    for (std::size_t s = 0; s < study.slews_ns.size(); ++s)
        for (std::size_t p = 0; p < point_count; ++p) {
            keep_worst(study.single_per_slew[s], study.single_table[s][p]);
            keep_worst(study.shift_per_slew[s], study.shift_table[s][p]);
            keep_worst(study.single_per_point[p], study.single_table[s][p]);
            keep_worst(study.shift_per_point[p], study.shift_table[s][p]);
        }
    for (std::size_t p = 0; p < point_count; ++p) {
        keep_worst(study.single, study.single_per_point[p]);
        switch (study.points[p].kind) {
            case PointKind::nominal: break;
            case PointKind::axial: keep_worst(study.shift_axial, study.shift_per_point[p]); break;
            case PointKind::cube: keep_worst(study.shift_cube, study.shift_per_point[p]); break;
            case PointKind::coded_2: keep_worst(study.shift_coded_2, study.shift_per_point[p]); break;
        }
    }
    return study;
}

std::vector<std::size_t> points_over(const StepStudy& study, double limit) {
    std::vector<std::size_t> over;
    for (std::size_t p = 0; p < study.single_per_point.size(); ++p)
        if (study.single_per_point[p].share > limit) over.push_back(p);
    return over;
}

}  // namespace approxeffort
