// ============================================================================
// surrogate.cpp : nominal table plus interpolated process shift
// ============================================================================
#include "fit/surrogate.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

#include "common/text.hpp"
#include "common/units.hpp"
#include "fit/logical_effort.hpp"
#include "fit/shift_interpolation.hpp"

namespace approxeffort {

namespace {

using nlohmann::json;

// Position tolerance on an axis end, relative to the axis span.
constexpr double edge_tolerance = 1e-9;

bool within(const std::vector<double>& axis, double value) {
    const double slack = edge_tolerance * (axis.back() - axis.front());
    return std::isfinite(value) && value >= axis.front() - slack && value <= axis.back() + slack;
}

}  // namespace

double TableSurrogate::node_ns(std::size_t slew, std::size_t load, const Coded& x) const {
    const SlewSurfaces& surfaces = slews.at(slew);
    if (load >= sub_grid.loads_pf.size()) throw std::out_of_range(name + ": sub-grid load index out of range");
    if (surfaces.single_line) {
        const double h = sub_grid.loads_pf[load] / input_pf;
        return tau_ps * (evaluate(surfaces.g, x) * h + evaluate(surfaces.p, x)) * 1e-3;
    }
    return evaluate(surfaces.ends_ps.at(load), x) * 1e-3;
}

Table2 TableSurrogate::shift(const Coded& x) const {
    const Coded centre{0, 0, 0, 0};
    Table2 table;
    table.grid = sub_grid;
    table.values.assign(sub_grid.slews_ns.size(), std::vector<double>(sub_grid.loads_pf.size(), 0.0));
    for (std::size_t i = 0; i < sub_grid.slews_ns.size(); ++i)
        for (std::size_t j = 0; j < sub_grid.loads_pf.size(); ++j)
            table.values[i][j] = node_ns(i, j, x) - node_ns(i, j, centre);
    return table;
}

double TableSurrogate::predict(const Coded& x, double slew_ns, double load_pf) const {
    for (double value : x)
        if (!std::isfinite(value)) throw std::runtime_error(name + ": factor point holds a value that is no number");
    if (!within(nominal.grid.slews_ns, slew_ns))
        throw std::runtime_error(name + ": slew " + exact_number(slew_ns) + " ns is outside the index " +
                                 exact_number(nominal.grid.slews_ns.front()) + " to " +
                                 exact_number(nominal.grid.slews_ns.back()) + " ns");
    if (!within(nominal.grid.loads_pf, load_pf))
        throw std::runtime_error(name + ": load " + exact_number(load_pf) + " pF is outside the index " +
                                 exact_number(nominal.grid.loads_pf.front()) + " to " +
                                 exact_number(nominal.grid.loads_pf.back()) + " pF");

    // The nominal part keeps Liberty's bilinear interpolation. The shift bends
    // along the slew axis, so it is interpolated by monotone cubic instead.
    return nominal.at(slew_ns, load_pf) + shift_at(shift(x), slew_ns, load_pf);
}

void TableSurrogate::validate() const {
    nominal.validate();
    validate_grid(sub_grid);
    if (!(tau_ps > 0) || !(input_pf > 0)) throw std::runtime_error(name + ": tau and input capacitance must be positive");
    if (slews.size() != sub_grid.slews_ns.size())
        throw std::runtime_error(name + ": " + std::to_string(slews.size()) + " slew surfaces for " +
                                 std::to_string(sub_grid.slews_ns.size()) + " sub-grid slews");
    for (std::size_t i = 0; i < slews.size(); ++i) {
        if (slews[i].slew_ns != sub_grid.slews_ns[i])
            throw std::runtime_error(name + ": slew surface " + std::to_string(i) + " is not at its sub-grid slew");
        if (!slews[i].single_line && slews[i].ends_ps.size() != sub_grid.loads_pf.size())
            throw std::runtime_error(name + ": slew " + std::to_string(slews[i].slew_ns) + " ns has " +
                                     std::to_string(slews[i].ends_ps.size()) + " load surfaces for " +
                                     std::to_string(sub_grid.loads_pf.size()) + " loads");
    }
    for (const std::vector<double>* axis : {&sub_grid.slews_ns, &sub_grid.loads_pf}) {
        const std::vector<double>& index = axis == &sub_grid.slews_ns ? nominal.grid.slews_ns : nominal.grid.loads_pf;
        if (!within(index, axis->front()) || !within(index, axis->back()))
            throw std::runtime_error(name + ": sub-grid reaches outside the written index");
    }
}

TableSurrogate fit_table_surrogate(const std::string& name, const Table2& nominal, const Grid& sub_grid,
                                   const Design& design,
                                   const std::vector<std::vector<std::vector<double>>>& values_ns, double tau_ps,
                                   double input_pf, double line_share) {
    TableSurrogate table;
    table.name = name;
    table.nominal = nominal;
    table.sub_grid = sub_grid;
    table.tau_ps = tau_ps;
    table.input_pf = input_pf;
    if (!std::isfinite(line_share) || !(line_share > 0))
        throw std::runtime_error(name + ": line share " + std::to_string(line_share) +
                                 " of the bound must be positive and finite");
    if (values_ns.size() != design.points.size())
        throw std::runtime_error(name + ": " + std::to_string(values_ns.size()) + " design points of values for " +
                                 std::to_string(design.points.size()) + " in design " + design.name);
    for (const auto& point : values_ns) {
        if (point.size() != sub_grid.slews_ns.size()) throw std::runtime_error(name + ": values miss a sub-grid slew");
        for (const auto& row : point)
            if (row.size() != sub_grid.loads_pf.size()) throw std::runtime_error(name + ": values miss a sub-grid load");
    }

    const Time tau = Time::picoseconds(tau_ps);
    const Capacitance input = Capacitance::picofarads(input_pf);
    const std::size_t loads = sub_grid.loads_pf.size();
    for (std::size_t i = 0; i < sub_grid.slews_ns.size(); ++i) {
        SlewSurfaces surfaces;
        surfaces.slew_ns = sub_grid.slews_ns[i];

        // one line at every design point, or segments at all of them
        std::vector<double> g(design.points.size()), p(design.points.size());
        double worst = 0;
        for (std::size_t point = 0; point < design.points.size(); ++point) {
            std::vector<LoadPoint> row;
            for (std::size_t j = 0; j < loads; ++j)
                row.push_back({Capacitance::picofarads(sub_grid.loads_pf[j]),
                               Time::nanoseconds(values_ns[point][i][j])});
            const EffortFit line = fit_effort(tau, input, row, std::numeric_limits<double>::max());
            worst = std::fmax(worst, line.worst_share);
            g[point] = line.g;
            p[point] = line.p;
        }
        surfaces.line_share = worst;
        surfaces.single_line = !(worst > line_share);

        if (surfaces.single_line) {
            surfaces.g = fit_surface(design.name, design.terms, design.points, g);
            surfaces.p = fit_surface(design.name, design.terms, design.points, p);
        } else {
            for (std::size_t j = 0; j < loads; ++j) {
                std::vector<double> ends(design.points.size());
                for (std::size_t point = 0; point < design.points.size(); ++point)
                    ends[point] = values_ns[point][i][j] * 1e3;
                surfaces.ends_ps.push_back(fit_surface(design.name, design.terms, design.points, ends));
            }
        }
        table.slews.push_back(surfaces);
    }
    table.validate();
    return table;
}

std::vector<FitFigures> table_figures(const TableSurrogate& table) {
    std::vector<FitFigures> figures;
    for (const auto& surfaces : table.slews) {
        if (surfaces.single_line) {
            figures.push_back(surfaces.g.figures);
            figures.push_back(surfaces.p.figures);
        } else {
            for (const auto& end : surfaces.ends_ps) figures.push_back(end.figures);
        }
    }
    return figures;
}

json surrogate_to_json(const TableSurrogate& table) {
    json slews = json::array();
    for (const auto& surfaces : table.slews) {
        json entry = {{"slew_ns", surfaces.slew_ns},
                      {"single_line", surfaces.single_line},
                      {"line_share", surfaces.line_share}};
        if (surfaces.single_line) {
            entry["g"] = surface_to_json(surfaces.g);
            entry["p"] = surface_to_json(surfaces.p);
        } else {
            entry["ends_ps"] = json::array();
            for (const auto& end : surfaces.ends_ps) entry["ends_ps"].push_back(surface_to_json(end));
        }
        slews.push_back(entry);
    }
    return {{"name", table.name},
            {"nominal", table_json(table.nominal)},
            {"sub_grid", grid_json(table.sub_grid)},
            {"tau_ps", table.tau_ps},
            {"input_pf", table.input_pf},
            {"slews", slews}};
}

TableSurrogate surrogate_from_json(const json& value) {
    TableSurrogate table;
    try {
        table.name = value.at("name").get<std::string>();
        table.nominal = table_from(value.at("nominal"));
        table.sub_grid = grid_from(value.at("sub_grid"));
        table.tau_ps = value.at("tau_ps").get<double>();
        table.input_pf = value.at("input_pf").get<double>();
        for (const auto& entry : value.at("slews")) {
            SlewSurfaces surfaces;
            surfaces.slew_ns = entry.at("slew_ns").get<double>();
            surfaces.single_line = entry.at("single_line").get<bool>();
            surfaces.line_share = entry.at("line_share").get<double>();
            if (surfaces.single_line) {
                surfaces.g = surface_from_json(entry.at("g"));
                surfaces.p = surface_from_json(entry.at("p"));
            } else {
                for (const auto& end : entry.at("ends_ps")) surfaces.ends_ps.push_back(surface_from_json(end));
            }
            table.slews.push_back(surfaces);
        }
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(std::string("surrogate table: ") + error.what());
    }
    table.validate();
    return table;
}

}  // namespace approxeffort
