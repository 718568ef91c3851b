// ============================================================================
// unseen.cpp : unseen-point gate positions and verdict
// ============================================================================
#include "check/unseen.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "common/units.hpp"
#include "fit/index_points.hpp"
#include "spice/sweep_plan.hpp"

namespace approxeffort {

namespace {

const std::vector<double> fractions = {0.3, 0.7, 0.4, 0.6, 0.2, 0.8, 0.35, 0.65};
constexpr std::size_t last_start = 1;     // from 0.7
constexpr double clearance = 1e-3;        // of the segment length

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// index points, sub-grid points and the middles of both, sorted
std::vector<double> refined_points(const std::vector<double>& sub_grid, const std::vector<double>& index,
                                   const std::string& name) {
    validate_axis(sub_grid, "sub-grid " + name);
    validate_axis(index, "index " + name);
    if ((sub_grid.front() < index.front() && !same_value(sub_grid.front(), index.front())) ||
        (sub_grid.back() > index.back() && !same_value(sub_grid.back(), index.back())))
        throw std::invalid_argument("sub-grid " + name + " axis " + number(sub_grid.front()) + " to " +
                                    number(sub_grid.back()) + " is not inside the index range " +
                                    number(index.front()) + " to " + number(index.back()));

    std::vector<double> points = refine_axis(index);
    const std::vector<double> sub_points = refine_axis(sub_grid);
    points.insert(points.end(), sub_points.begin(), sub_points.end());
    std::sort(points.begin(), points.end());
    return points;
}

double inside(double low, double high, const std::vector<double>& refined, std::size_t start,
              const std::string& name) {
    const double length = high - low;
    for (std::size_t i = start; i < fractions.size(); ++i) {
        const double value = low + fractions[i] * length;
        const bool clear = std::all_of(refined.begin(), refined.end(), [&](double point) {
            return std::fabs(value - point) > clearance * length;
        });
        if (clear)
            return value;
    }
    throw std::runtime_error("no gate position fits in the " + name + " segment " + number(low) + " to " +
                             number(high) + ", every fraction lies on a refined point");
}

std::vector<double> unique_sorted(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end(), [](double a, double b) { return same_value(a, b); }),
                 values.end());
    return values;
}

bool on(const std::vector<double>& values, double value) {
    return std::any_of(values.begin(), values.end(), [&](double v) { return same_value(v, value); });
}

std::string describe(const GateSample& sample) {
    return sample.group + " " + sample.edge + " " + sample.quantity + " point " + std::to_string(sample.point) +
           " at slew " + number(sample.position.slew_ns) + " ns, load " + number(sample.position.load_pf) + " pF";
}

}  // namespace

std::vector<GatePosition> edge_positions(const Grid& sub_grid, const Grid& index) {
    const std::vector<double> slew_points = refined_points(sub_grid.slews_ns, index.slews_ns, "slew");
    const std::vector<double> load_points = refined_points(sub_grid.loads_pf, index.loads_pf, "load");
    const auto& slews = sub_grid.slews_ns;
    const auto& loads = sub_grid.loads_pf;

    std::vector<GatePosition> positions;

    // load segments at the outer slews
    for (double slew : {slews.front(), slews.back()})
        for (std::size_t l = 0; l + 1 < loads.size(); ++l)
            positions.push_back({slew, inside(loads[l], loads[l + 1], load_points, 0, "load"), "edge"});

    // slew segments at the outer loads
    for (double load : {loads.front(), loads.back()})
        for (std::size_t s = 0; s + 1 < slews.size(); ++s)
            positions.push_back({inside(slews[s], slews[s + 1], slew_points, 0, "slew"), load, "edge"});

    // last interval of the index
    const auto& index_slews = index.slews_ns;
    const auto& index_loads = index.loads_pf;
    positions.push_back({inside(index_slews[index_slews.size() - 2], index_slews.back(), slew_points, last_start, "slew"),
                         inside(index_loads[index_loads.size() - 2], index_loads.back(), load_points, last_start, "load"),
                         "last"});
    return positions;
}

std::vector<GatePosition> interior_positions(const Grid& sub_grid, const Grid& index) {
    const std::vector<double> slew_points = refined_points(sub_grid.slews_ns, index.slews_ns, "slew");
    const std::vector<double> load_points = refined_points(sub_grid.loads_pf, index.loads_pf, "load");
    const auto& slews = sub_grid.slews_ns;
    const auto& loads = sub_grid.loads_pf;

    std::vector<double> cell_loads;
    for (std::size_t l = 0; l + 1 < loads.size(); ++l)
        cell_loads.push_back(inside(loads[l], loads[l + 1], load_points, 0, "load"));

    std::vector<GatePosition> positions;
    for (std::size_t s = 0; s + 1 < slews.size(); ++s) {
        const double slew = inside(slews[s], slews[s + 1], slew_points, 0, "slew");
        for (double load : cell_loads)
            positions.push_back({slew, load, "interior"});
    }
    return positions;
}

std::vector<UnseenSpan> unseen_spans(const Grid& sub_grid, const std::vector<GatePosition>& edges,
                                     const std::vector<GatePosition>& interior, int points) {
    if (points < 1)
        throw std::invalid_argument("unseen spans need at least one factor point, got " + std::to_string(points));
    validate_grid(sub_grid);
    std::vector<int> all(static_cast<std::size_t>(points));
    for (int k = 0; k < points; ++k)
        all[static_cast<std::size_t>(k)] = k;
    const std::vector<double> end_slews{sub_grid.slews_ns.front(), sub_grid.slews_ns.back()};
    const std::vector<double> end_loads{sub_grid.loads_pf.front(), sub_grid.loads_pf.back()};

    // edge and last positions
    std::vector<double> at_end_slews, at_end_loads, last_slew, last_load;
    std::size_t edge_count = 0;
    for (const auto& position : edges) {
        if (position.kind == "last") {
            last_slew.push_back(position.slew_ns);
            last_load.push_back(position.load_pf);
        } else if (on(end_slews, position.slew_ns)) {
            at_end_slews.push_back(position.load_pf);
            ++edge_count;
        } else if (on(end_loads, position.load_pf)) {
            at_end_loads.push_back(position.slew_ns);
            ++edge_count;
        } else {
            throw std::runtime_error("edge position off the sub-grid's edges");
        }
    }
    std::vector<UnseenSpan> spans;
    spans.push_back({"unseen_edge_slews", all, end_slews, unique_sorted(at_end_slews)});
    spans.push_back({"unseen_edge_loads", all, unique_sorted(at_end_loads), end_loads});
    if (last_slew.size() != 1)
        throw std::runtime_error("the gate needs exactly one last-interval position");
    spans.push_back({"unseen_last", all, last_slew, last_load});
    if (spans[0].loads_pf.size() * 2 + spans[1].slews_ns.size() * 2 != edge_count)
        throw std::runtime_error("edge positions do not form two products");

    // interior blocks, two rows by four columns at most
    std::vector<double> slews, loads;
    for (const auto& position : interior) {
        slews.push_back(position.slew_ns);
        loads.push_back(position.load_pf);
    }
    slews = unique_sorted(slews);
    loads = unique_sorted(loads);
    if (slews.size() * loads.size() != interior.size())
        throw std::runtime_error("interior positions do not form a product of slews and loads");
    const std::size_t row_parts = std::min<std::size_t>(2, slews.size());
    const std::size_t column_parts = std::min<std::size_t>(4, loads.size());
    int point = 0;
    for (std::size_t r = 0; r < row_parts; ++r)
        for (std::size_t c = 0; c < column_parts; ++c) {
            UnseenSpan span{"unseen_interior", {point++ % points}, {}, {}};
            for (std::size_t i = r * slews.size() / row_parts; i < (r + 1) * slews.size() / row_parts; ++i)
                span.slews_ns.push_back(slews[i]);
            for (std::size_t j = c * loads.size() / column_parts; j < (c + 1) * loads.size() / column_parts; ++j)
                span.loads_pf.push_back(loads[j]);
            spans.push_back(span);
        }
    return spans;
}

GateVerdict judge_unseen(const std::vector<GateSample>& samples) {
    if (samples.empty())
        throw std::invalid_argument("unseen-point gate has no samples");

    const AccuracyBound bound;
    GateVerdict verdict;

    for (const GateSample& sample : samples) {
        if (!sample.direct_ns)
            throw std::runtime_error(describe(sample) + ": direct run is missing");
        if (!std::isfinite(*sample.direct_ns))
            throw std::runtime_error(describe(sample) + ": direct value is not a number");
        if (!std::isfinite(sample.predicted_ns))
            throw std::runtime_error(describe(sample) + ": predicted value is not a number");

        const double limit = bound.at(Time::nanoseconds(*sample.direct_ns)).in_nanoseconds();
        const double share = std::fabs(sample.predicted_ns - *sample.direct_ns) / limit;

        auto entry = std::find_if(verdict.worst.begin(), verdict.worst.end(), [&](const GateWorst& worst) {
            return worst.group == sample.group && worst.edge == sample.edge;
        });
        if (entry == verdict.worst.end())
            verdict.worst.push_back({sample.group, sample.edge, share, sample});
        else if (share > entry->share) {
            entry->share = share;
            entry->at = sample;
        }

        verdict.worst_share = std::max(verdict.worst_share, share);
    }

    verdict.pass = !(verdict.worst_share > 1.0);
    return verdict;
}

std::string format_verdict(const GateVerdict& verdict) {
    std::string text;
    for (const GateWorst& worst : verdict.worst) {
        const GateSample& at = worst.at;
        const double error_ps = (at.predicted_ns - at.direct_ns.value_or(std::nan(""))) * 1e3;
        char figures[320];
        std::snprintf(figures, sizeof figures,
                      "  share %.3f  error %+.3f ps  %s  point %d x (%+.3f, %+.3f, %+.3f, %+.3f)  "
                      "slew %.6g ns  load %.6g pF  %s\n",
                      worst.share, error_ps, at.quantity.c_str(), at.point, at.x[0], at.x[1], at.x[2], at.x[3],
                      at.position.slew_ns, at.position.load_pf, at.position.kind.c_str());
        text += worst.group + "  " + worst.edge + figures;
    }
    return text;
}

nlohmann::json gate_sample_json(const GateSample& sample) {
    return {{"quantity", sample.quantity},
            {"point", sample.point},
            {"x", sample.x},
            {"slew_ns", sample.position.slew_ns},
            {"load_pf", sample.position.load_pf},
            {"kind", sample.position.kind},
            {"predicted_ns", sample.predicted_ns},
            {"direct_ns", sample.direct_ns ? nlohmann::json(*sample.direct_ns) : nlohmann::json(nullptr)}};
}

}  // namespace approxeffort
