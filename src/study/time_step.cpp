// ============================================================================
// time_step.cpp : flow step against a 0.25 ps reference step
// ============================================================================
#include "study/time_step.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "spice/sweep_plan.hpp"

namespace approxeffort {

namespace {

constexpr std::array<StepPoint, 3> study_points = {StepPoint::nominal, StepPoint::x1, StepPoint::x2};

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string position(const StepCase& item) {
    return item.cell + " " + item.group + " [" + item.state + "] at " + number(item.slew_ns) + " ns, " +
           number(item.load_pf) + " pF";
}

const StepFigures& figures_at(const StepCase& item, const std::map<StepPoint, StepFigures>& side, StepPoint point,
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

void keep_worst(StepWorst& worst, double share, const StepCase& item, std::size_t figure, StepPoint point) {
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

}  // namespace

const char* point_name(StepPoint point) {
    switch (point) {
        case StepPoint::nominal: return "nominal";
        case StepPoint::x1: return "x1=+1";
        case StepPoint::x2: return "x2=+1";
    }
    throw std::runtime_error("unknown study point");
}

const char* figure_name(std::size_t figure) {
    static const char* names[] = {"rise delay", "rise transition", "fall delay", "fall transition"};
    if (figure >= 4) throw std::runtime_error("figure " + std::to_string(figure) + " does not exist");
    return names[figure];
}

std::string StepWorst::where() const {
    return cell + " " + group + " [" + state + "] at " + number(slew_ns) + " ns, " + number(load_pf) + " pF, " +
           figure + " at " + point;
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
    study.single.share = -1.0;
    study.shift.share = -1.0;
    for (const StepCase& item : cases) {
        if (!(std::isfinite(item.slew_ns) && item.slew_ns > 0.0) || !(std::isfinite(item.load_pf) && item.load_pf > 0.0))
            throw std::runtime_error(position(item) + ": slew and load must be positive");

        // slew of the case
        auto slew = study.per_slew.begin();
        while (slew != study.per_slew.end() && slew->slew_ns < item.slew_ns && !same_value(slew->slew_ns, item.slew_ns))
            ++slew;
        if (slew == study.per_slew.end() || !same_value(slew->slew_ns, item.slew_ns)) {
            StepSlew added;
            added.slew_ns = item.slew_ns;
            added.single.share = -1.0;
            added.shift.share = -1.0;
            slew = study.per_slew.insert(slew, added);
        }

        // single runs
        const StepFigures& flow_nominal = figures_at(item, item.flow, StepPoint::nominal, "flow");
        const StepFigures& reference_nominal = figures_at(item, item.reference, StepPoint::nominal, "reference");
        for (StepPoint point : study_points) {
            const StepFigures& flow = figures_at(item, item.flow, point, "flow");
            const StepFigures& reference = figures_at(item, item.reference, point, "reference");
            for (std::size_t figure = 0; figure < flow.size(); ++figure) {
                keep_worst(slew->single, single_share(flow[figure], reference[figure], bound), item, figure, point);

                // shifts from nominal
                if (point == StepPoint::nominal) continue;
                keep_worst(slew->shift,
                           shift_share(flow[figure], flow_nominal[figure], reference[figure], reference_nominal[figure],
                                       bound),
                           item, figure, point);
            }
        }
        ++study.cases;
    }
    for (const StepSlew& slew : study.per_slew) {
        keep_worst(study.single, slew.single);
        keep_worst(study.shift, slew.shift);
    }
    return study;
}

}  // namespace approxeffort
