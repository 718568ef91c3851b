// ============================================================================
// designs.cpp : coded designs of experiments and Latin-hypercube points
// ============================================================================
#include "doe/designs.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace approxeffort {

namespace {

constexpr int factor_count = 4;
constexpr int redraw_limit = 1000;

void require_finite(const Coded& x, const std::string& what) {
    for (double value : x)
        if (!std::isfinite(value)) throw std::runtime_error(what + ": coded point has a non-finite factor");
}

// centre
std::vector<Coded> centre() { return {Coded{0, 0, 0, 0}}; }

// x1+, x1-, x2+, x2-, x3+, x3-, x4+, x4- at distance alpha
std::vector<Coded> axial_points(double alpha) {
    std::vector<Coded> points;
    for (int factor = 0; factor < factor_count; ++factor)
        for (double level : {alpha, -alpha}) {
            Coded point{0, 0, 0, 0};
            point[factor] = level;
            points.push_back(point);
        }
    return points;
}

// 2^4 corners at +-half_width in standard order, x1 changing fastest
std::vector<Coded> cube_points(double half_width) {
    std::vector<Coded> points;
    for (int run = 0; run < 16; ++run) {
        Coded point{};
        for (int factor = 0; factor < factor_count; ++factor)
            point[factor] = (run >> factor) & 1 ? half_width : -half_width;
        points.push_back(point);
    }
    return points;
}

// 3^4 grid at -1, 0, 1, x1 changing fastest, without the centre and axial points
std::vector<Coded> grid_rest() {
    std::vector<Coded> points;
    for (int run = 0; run < 81; ++run) {
        Coded point{};
        int code = run;
        int zeros = 0;
        for (int factor = 0; factor < factor_count; ++factor) {
            point[factor] = static_cast<double>(code % 3 - 1);
            if (code % 3 == 1) ++zeros;
            code /= 3;
        }
        if (zeros < 3) points.push_back(point);
    }
    return points;
}

std::vector<Coded> joined(std::vector<Coded> first, const std::vector<Coded>& second) {
    first.insert(first.end(), second.begin(), second.end());
    return first;
}

double uniform(std::mt19937_64& engine) { return static_cast<double>(engine() >> 11) * 0x1.0p-53; }

// one hypercube, each axis shuffled by Fisher-Yates and then jittered inside its strata
std::vector<Coded> draw_hypercube(int count, std::mt19937_64& engine) {
    std::vector<Coded> points(static_cast<std::size_t>(count));
    std::vector<int> strata(static_cast<std::size_t>(count));
    for (int factor = 0; factor < factor_count; ++factor) {
        std::iota(strata.begin(), strata.end(), 0);
        for (int i = count - 1; i > 0; --i) {
            const auto j = static_cast<int>(engine() % static_cast<std::uint64_t>(i + 1));
            std::swap(strata[i], strata[j]);
        }
        for (int i = 0; i < count; ++i)
            points[i][factor] = -1.0 + 2.0 * (strata[i] + uniform(engine)) / count;
    }
    return points;
}

bool keeps_apart(const std::vector<Coded>& points, const std::vector<Coded>& avoid, double min_distance) {
    for (std::size_t i = 0; i < points.size(); ++i) {
        for (const Coded& other : avoid)
            if (coded_distance(points[i], other) < min_distance) return false;
        for (std::size_t j = 0; j < i; ++j)
            if (coded_distance(points[i], points[j]) < min_distance) return false;
    }
    return true;
}

}  // namespace

// ----------------------------------------------------------------------------
// designs
// ----------------------------------------------------------------------------

const std::vector<std::string>& design_names() {
    static const std::vector<std::string> names{"full3", "full2", "axial", "circumscribed", "inscribed", "on-cube"};
    return names;
}

Design make_design(const std::string& name) {
    if (name == "full3") return {name, joined(joined(centre(), axial_points(1.0)), grid_rest()), Terms::quadratic};
    if (name == "full2") return {name, cube_points(1.0), Terms::interactions};
    if (name == "axial") return {name, joined(centre(), axial_points(1.0)), Terms::linear};
    if (name == "circumscribed")
        return {name, joined(joined(centre(), axial_points(2.0)), cube_points(1.0)), Terms::quadratic};
    if (name == "inscribed")
        return {name, joined(joined(centre(), axial_points(1.0)), cube_points(0.5)), Terms::quadratic};
    if (name == "on-cube")
        return {name, joined(joined(centre(), axial_points(1.0)), cube_points(1.0)), Terms::quadratic};

    std::ostringstream message;
    message << "unknown design '" << name << "'; choose one of";
    for (std::size_t i = 0; i < design_names().size(); ++i)
        message << (i == 0 ? " " : ", ") << design_names()[i];
    throw std::runtime_error(message.str());
}

// ----------------------------------------------------------------------------
// terms
// ----------------------------------------------------------------------------

int term_count(Terms terms) {
    switch (terms) {
        case Terms::linear: return 5;
        case Terms::interactions: return 11;
        case Terms::quadratic: return 15;
    }
    throw std::runtime_error("unknown response surface terms");
}

std::vector<std::string> term_names(Terms terms) {
    std::vector<std::string> names{"1"};
    for (int k = 1; k <= factor_count; ++k) names.push_back("x" + std::to_string(k));
    if (terms == Terms::linear) return names;

    for (int k = 1; k <= factor_count; ++k)
        for (int m = k + 1; m <= factor_count; ++m) names.push_back("x" + std::to_string(k) + "*x" + std::to_string(m));
    if (terms == Terms::interactions) return names;

    for (int k = 1; k <= factor_count; ++k) names.push_back("x" + std::to_string(k) + "^2");
    return names;
}

std::vector<double> term_row(Terms terms, const Coded& x) {
    require_finite(x, "term row");
    std::vector<double> row{1.0};
    for (double value : x) row.push_back(value);
    if (terms == Terms::linear) return row;

    for (int k = 0; k < factor_count; ++k)
        for (int m = k + 1; m < factor_count; ++m) row.push_back(x[k] * x[m]);
    if (terms == Terms::interactions) return row;

    for (double value : x) row.push_back(value * value);
    return row;
}

bool inside_range(const Coded& x) {
    for (double value : x)
        if (!(std::fabs(value) <= 1.0 + 1e-12)) return false;
    return true;
}

double design_reach(const Design& design) {
    if (design.points.empty()) throw std::runtime_error("design " + design.name + " has no point");
    double reach = 0.0;
    for (const Coded& point : design.points) {
        require_finite(point, "design " + design.name);
        for (double value : point) reach = std::max(reach, std::fabs(value));
    }
    return reach;
}

int full_factorial_levels(const Design& design) {
    if (design.points.empty()) return 0;
    std::array<std::set<double>, factor_count> levels;
    for (const Coded& point : design.points) {
        require_finite(point, "design " + design.name);
        for (int factor = 0; factor < factor_count; ++factor) levels[factor].insert(point[factor]);
    }
    for (int factor = 1; factor < factor_count; ++factor)
        if (levels[factor] != levels[0]) return 0;

    const std::size_t count = levels[0].size();
    const std::set<Coded> distinct(design.points.begin(), design.points.end());
    if (count < 2 || distinct.size() != design.points.size() || design.points.size() != count * count * count * count)
        return 0;
    return static_cast<int>(count);
}

std::string describe_design(const Design& design) {
    if (const int levels = full_factorial_levels(design))
        return "full factorial, " + std::to_string(levels) + " levels";

    // centre, axial and cube points
    std::set<double> axial_distances, cube_widths;
    int centres = 0, axials = 0, cubes = 0, others = 0;
    for (const Coded& point : design.points) {
        require_finite(point, "design " + design.name);
        int nonzero = 0;
        std::set<double> widths;
        for (double value : point)
            if (value != 0.0) {
                ++nonzero;
                widths.insert(std::fabs(value));
            }
        if (nonzero == 0) {
            ++centres;
        } else if (nonzero == 1) {
            ++axials;
            axial_distances.insert(*widths.begin());
        } else if (nonzero == factor_count && widths.size() == 1) {
            ++cubes;
            cube_widths.insert(*widths.begin());
        } else {
            ++others;
        }
    }
    const std::set<Coded> distinct(design.points.begin(), design.points.end());
    const bool composed = others == 0 && axials == 2 * factor_count && axial_distances.size() == 1 &&
                          (cubes == 0 || (cubes == 16 && cube_widths.size() == 1)) &&
                          distinct.size() == design.points.size();
    if (!composed)
        throw std::runtime_error("design " + design.name +
                                 " is neither a full factorial nor made of a centre, axial points and a cube");

    std::ostringstream words;
    if (cubes == 0)
        words << (centres > 0 ? "centre and axial points at " : "axial points at ") << *axial_distances.begin();
    else
        words << "central composite, axial points at " << *axial_distances.begin() << ", cube at "
              << *cube_widths.begin();
    return words.str();
}

double coded_distance(const Coded& a, const Coded& b) {
    double sum = 0.0;
    for (int k = 0; k < factor_count; ++k) sum += (a[k] - b[k]) * (a[k] - b[k]);
    return std::sqrt(sum);
}

// ----------------------------------------------------------------------------
// factor values
// ----------------------------------------------------------------------------

FactorValues factor_values(const FactorTable& table, const Coded& x) {
    require_finite(x, "factor values");
    const FactorPoint point{x};
    const DeviceSetting n = device_setting(table, point, Polarity::n);
    const DeviceSetting p = device_setting(table, point, Polarity::p);
    return {n.delvto_shift, p.delvto_shift, n.mulu0, p.mulu0};
}

// ----------------------------------------------------------------------------
// Latin hypercube
// ----------------------------------------------------------------------------

std::vector<Coded> latin_hypercube(int count, std::uint64_t seed, const std::vector<Coded>& avoid,
                                   double min_distance) {
    if (count < 1) throw std::runtime_error("Latin hypercube needs 1 or more points, got " + std::to_string(count));
    if (!(min_distance >= 0.0) || !std::isfinite(min_distance))
        throw std::runtime_error("Latin hypercube minimum distance must be finite and 0 or more");
    for (const Coded& point : avoid) require_finite(point, "Latin hypercube avoid list");

    std::mt19937_64 engine(seed);
    for (int draw = 0; draw <= redraw_limit; ++draw) {
        std::vector<Coded> points = draw_hypercube(count, engine);
        if (keeps_apart(points, avoid, min_distance)) return points;
    }

    std::ostringstream message;
    message << "Latin hypercube of " << count << " points found no draw keeping " << min_distance
            << " coded apart from the " << avoid.size() << " avoided points and each other in " << redraw_limit + 1
            << " draws (seed " << seed << ")";
    throw std::runtime_error(message.str());
}

}  // namespace approxeffort
