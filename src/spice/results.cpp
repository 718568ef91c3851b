// ============================================================================
// results.cpp : arc bench results reader with pass checks
// ============================================================================
#include "common/text.hpp"
#include "spice/results.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>

namespace approxeffort {

namespace {

bool is_message(const std::string& line) {
    const std::string low = lower_case(line);
    return low.find("error") != std::string::npos || low.find("warning") != std::string::npos ||
           low.find("abort") != std::string::npos || low.find("failed") != std::string::npos ||
           low.find("too small") != std::string::npos;
}

std::string show(const std::optional<double>& value) {
    if (!value) return "nothing";
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", *value);
    return buffer;
}

bool close(double a, double b, double absolute, double relative) {
    return std::fabs(a - b) <= absolute + relative * std::fmax(std::fabs(a), std::fabs(b));
}

struct Nominal {
    double delvto = 0.0;
    double mulu0 = 0.0;
};

}  // namespace

int ArcResults::failed() const {
    return static_cast<int>(std::count_if(rows.begin(), rows.end(), [](const ArcRow& row) { return !row.ok; }));
}

std::optional<double> field_number(const std::map<std::string, std::string>& fields, const std::string& key) {
    const auto found = fields.find(key);
    if (found == fields.end() || found->second.empty()) return std::nullopt;
    try {
        std::size_t used = 0;
        const double value = std::stod(found->second, &used);
        if (used != found->second.size() || !std::isfinite(value)) return std::nullopt;
        return value;
    } catch (const std::exception&) {
        return std::nullopt;
    }
}

std::map<std::string, std::string> parse_fields(const std::string& line) {
    std::map<std::string, std::string> fields;
    std::istringstream words(line);
    std::string word;
    while (words >> word) {
        const auto equals = word.find('=');
        if (equals == std::string::npos) continue;
        fields[word.substr(0, equals)] = word.substr(equals + 1);
    }
    return fields;
}

namespace {

// the pass that the deck runs at each index
struct PassPlace {
    std::size_t block;
    int point;
    std::array<double, 4> coded;
    double slew_ns, load_pf;
};

std::vector<PassPlace> pass_places(const std::vector<ArcBench>& blocks) {
    std::vector<PassPlace> places;
    int point = 0;
    for (std::size_t b = 0; b < blocks.size(); ++b)
        for (const auto& x : blocks[b].points) {
            for (double slew : blocks[b].slews_ns)
                for (double load : blocks[b].loads_pf) places.push_back({b, point, x.coded, slew, load});
            ++point;
        }
    return places;
}

}  // namespace

ArcResults read_arc_results(std::istream& in, const std::string& source, const Subcircuit& cell,
                            const ArcBench& bench, const FactorTable& factors, const Conditions& conditions) {
    return read_arc_results(in, source, cell, std::vector<ArcBench>{bench}, factors, conditions);
}

ArcResults read_arc_results(std::istream& in, const std::string& source, const Subcircuit& cell,
                            const std::vector<ArcBench>& blocks, const FactorTable& factors,
                            const Conditions& conditions) {
    if (blocks.empty()) throw std::runtime_error(source + ": the deck's bench has no blocks");
    if (const ArcBench* other = block_of_other_bench(blocks))
        throw std::runtime_error(source + ": the deck's blocks belong to more than one group or state (" +
                                 blocks.front().label + ", " + other->label + ")");
    ArcResults results;
    results.source = source;
    const double vdd = conditions.vdd;
    const bool positive = blocks.front().positive;
    const std::vector<PassPlace> places = pass_places(blocks);
    const std::size_t expected = places.size();

    std::map<std::string, Nominal> nominal;
    std::map<int, std::map<std::string, std::pair<double, double>>> readback;
    std::vector<std::string> pending_messages;
    std::map<std::string, std::string> first_edge;
    bool complete = false;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (line.rfind("approxeffort-complete", 0) == 0) {
            const auto fields = parse_fields(line);
            const auto passes = field_number(fields, "passes");
            if (!passes || static_cast<std::size_t>(*passes) != expected)
                throw std::runtime_error(source + ": completion line names " + line + ", bench has " +
                                         std::to_string(expected) + " passes");
            complete = true;
            continue;
        }
        if (line.rfind("NOM ", 0) == 0) {
            std::istringstream words(line);
            std::string tag, id, polarity;
            words >> tag >> id >> polarity;
            const auto fields = parse_fields(line);
            const auto delvto = field_number(fields, "delvto");
            const auto mulu0 = field_number(fields, "mulu0");
            if (!delvto || !mulu0)
                throw std::runtime_error(source + ":" + std::to_string(line_number) + ": nominal value unreadable: " + line);
            nominal[id] = {*delvto, *mulu0};
            continue;
        }
        if (line.rfind("RB ", 0) == 0) {
            const auto fields = parse_fields(line);
            const auto point = field_number(fields, "point");
            if (!point) throw std::runtime_error(source + ":" + std::to_string(line_number) + ": garbled read-back line");
            auto& values = readback[static_cast<int>(*point)];
            for (const auto& [key, value] : fields) {
                if (key == "point") continue;
                const auto comma = value.find(',');
                try {
                    if (comma == std::string::npos || comma == 0 || comma + 1 >= value.size())
                        throw std::invalid_argument("pair");
                    values[key] = {std::stod(value.substr(0, comma)), std::stod(value.substr(comma + 1))};
                } catch (const std::exception&) {
                    values[key] = {std::nan(""), std::nan("")};
                }
            }
            continue;
        }
        if (line.rfind("EDGE ", 0) == 0) {
            first_edge = parse_fields(line);
            continue;
        }
        if (line.rfind("ROW ", 0) != 0) {
            if (is_message(line)) pending_messages.push_back(line);
            continue;
        }

        // one pass: its first edge's line, then the row
        auto fields = parse_fields(line);
        const bool edge_line = !first_edge.empty();
        bool edge_matches = edge_line;
        for (const char* key : {"pass", "point", "slew_ns", "load_pf"}) {
            const auto found = first_edge.find(key);
            edge_matches = edge_matches && found != first_edge.end() && found->second == fields[key];
        }
        for (const auto& [key, value] : first_edge) fields.insert({key, value});
        first_edge.clear();
        ArcRow row;
        const auto pass = field_number(fields, "pass");
        const auto point = field_number(fields, "point");
        const auto slew = field_number(fields, "slew_ns");
        const auto load = field_number(fields, "load_pf");
        auto whole = [](const std::optional<double>& value) { return value && *value == std::floor(*value) && *value >= 0; };
        if (!whole(pass) || !whole(point) || !slew || !load)
            throw std::runtime_error(source + ":" + std::to_string(line_number) + ": garbled pass line: " + line);
        row.pass = static_cast<int>(*pass);
        row.point = static_cast<int>(*point);
        row.slew_ns = *slew;
        row.load_pf = *load;
        row.messages = pending_messages;
        pending_messages.clear();

        // the pass must be the one the bench asks for at this place
        const std::size_t index = results.rows.size();
        if (index >= expected || row.pass != static_cast<int>(index) || row.point != places[index].point ||
            !close(row.slew_ns, places[index].slew_ns, 0.0, 1e-9) ||
            !close(row.load_pf, places[index].load_pf, 0.0, 1e-9))
            throw std::runtime_error(source + ":" + std::to_string(line_number) + ": pass out of order: " + line);
        // the bench's own values, which the deck prints to ten digits
        row.block = places[index].block;
        row.coded = places[index].coded;
        row.slew_ns = places[index].slew_ns;
        row.load_pf = places[index].load_pf;

        auto fail = [&row](const std::string& reason) {
            if (row.failure.empty()) row.failure = reason;
        };
        if (!edge_matches) fail(edge_line ? "first edge line belongs to another pass" : "first edge line missing");

        // plot test of both transients
        for (const char* suffix : {"1", ""}) {
            const auto points = field_number(fields, std::string("np") + suffix);
            const auto end = field_number(fields, std::string("tend") + suffix);
            const auto stop = field_number(fields, std::string("tstop") + suffix);
            // ngspice echoes six significant digits, so values compare to 1e-5.
            if (!points || *points != std::floor(*points) || !end || !stop || *points < 2 ||
                !close(*end, *stop, 0.0, 1e-5))
                fail(std::string(*suffix ? "first" : "second") + " transient incomplete: " + show(points) +
                     " points, ended at " + show(end) + " s of " + show(stop) + " s");
        }

        // read-back against the design table
        const auto rb_load = field_number(fields, "rb_load");
        const auto rb_load_first = field_number(fields, "rb_load1");
        const auto rb_rise = field_number(fields, "rb_rise");
        const auto rb_fall = field_number(fields, "rb_fall");
        const double ramp = row.slew_ns * 1e-9 / (conditions.slew_upper - conditions.slew_lower);
        if (!rb_load || !close(*rb_load, row.load_pf * 1e-12, 0.0, 1e-5) || !rb_load_first ||
            !close(*rb_load_first, row.load_pf * 1e-12, 0.0, 1e-5))
            fail("load read back differs from the design table");
        if (!rb_rise || !rb_fall || !close(*rb_rise, ramp, 0.0, 1e-5) || !close(*rb_fall, ramp, 0.0, 1e-5))
            fail("input ramp read back differs from the design table");
        const auto held = readback.find(row.point);
        if (held == readback.end()) {
            fail("no device read-back for design point " + std::to_string(row.point));
        } else {
            for (const auto& device : cell.devices) {
                const std::string id = lower_case(device.name);
                const auto nom = nominal.find(id);
                const auto value = held->second.find(id);
                if (nom == nominal.end() || value == held->second.end()) {
                    fail("device " + id + " has no nominal or read-back value");
                    continue;
                }
                const DeviceSetting want = device_setting(factors, FactorPoint{row.coded}, device.polarity);
                if (!close(value->second.first, nom->second.delvto + want.delvto_shift, 1e-7, 1e-5) ||
                    !close(value->second.second, want.mulu0, 0.0, 1e-5))
                    fail("device " + id + " holds delvto " + std::to_string(value->second.first) + ", mulu0 " +
                         std::to_string(value->second.second) + " against the design table");
            }
        }

        // settled rails
        const auto first_rail = field_number(fields, "first_rail");
        const auto second_rail = field_number(fields, "second_rail");
        const auto vs0 = field_number(fields, "vs0");
        const auto vs1 = field_number(fields, "vs1");
        const auto vs2 = field_number(fields, "vs2");
        const double settle = 0.005 * vdd;
        if (!first_rail || !second_rail || !vs0 || !vs1 || !vs2 || !close(*vs0, *second_rail, settle, 0.0) ||
            !close(*vs1, *first_rail, settle, 0.0) || !close(*vs2, *second_rail, settle, 0.0))
            fail("output not settled within 0.5% of the rail at an edge");

        // measurements
        const char* names[] = {"ti1", "to1", "ti2", "to2", "lo1", "hi1", "lo2", "hi2", "dl1", "dl2", "tr1", "tr2"};
        std::map<std::string, double> times;
        for (const char* name : names) {
            const auto value = field_number(fields, name);
            if (!value) {
                fail(std::string("measure ") + name + " failed");
                continue;
            }
            if (*value == 0.0 && name[0] != 'd') fail(std::string("measure ") + name + " gave a time of 0");
            times[name] = *value;
        }
        if (row.failure.empty()) {
            const double first_delay = times["dl1"];
            const double second_delay = times["dl2"];
            const double first_transition = times["tr1"];
            const double second_transition = times["tr2"];
            if (positive) {
                row.rise_delay_s = first_delay;
                row.rise_transition_s = first_transition;
                row.fall_delay_s = second_delay;
                row.fall_transition_s = second_transition;
            } else {
                row.fall_delay_s = first_delay;
                row.fall_transition_s = first_transition;
                row.rise_delay_s = second_delay;
                row.rise_transition_s = second_transition;
            }
            row.first_end_s = std::max(times["lo1"], times["hi1"]) - times["ti1"];
            row.second_end_s = std::max(times["lo2"], times["hi2"]) - times["ti2"];
            row.first_transition_s = first_transition;
            row.second_transition_s = second_transition;
            row.ok = true;
        }
        results.rows.push_back(row);
    }
    if (!complete)
        throw std::runtime_error(source + ": no completion line; the results file is truncated and must be rerun");
    if (results.rows.size() != expected)
        throw std::runtime_error(source + ": " + std::to_string(results.rows.size()) + " passes, bench has " +
                                 std::to_string(expected));
    for (const auto& device : cell.devices) {
        const auto nom = nominal.find(lower_case(device.name));
        if (nom == nominal.end()) throw std::runtime_error(source + ": no nominal value for device " + device.name);
        // The kit's device subcircuits set no mulu0; ngspice reads an unset one as 0
        // and BSIM4 then uses 1, so the factor is the value itself.
        if (nom->second.mulu0 != 0.0 && !close(nom->second.mulu0, 1.0, 1e-12, 0.0))
            throw std::runtime_error(source + ": device " + device.name + " has nominal mulu0 " +
                                     std::to_string(nom->second.mulu0) + ", not 1");
    }
    return results;
}

ArcResults read_arc_results_file(const std::string& path, const Subcircuit& cell, const std::vector<ArcBench>& blocks,
                                 const FactorTable& factors, const Conditions& conditions) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read results file " + path);
    return read_arc_results(in, path, cell, blocks, factors, conditions);
}

ArcResults read_arc_results_file(const std::string& path, const Subcircuit& cell, const ArcBench& bench,
                                 const FactorTable& factors, const Conditions& conditions) {
    return read_arc_results_file(path, cell, std::vector<ArcBench>{bench}, factors, conditions);
}

}  // namespace approxeffort
