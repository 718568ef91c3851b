// ============================================================================
// committed_points.cpp : recorded slow points of a committed slow3s file
// ============================================================================
#include "check/committed_points.hpp"

#include <cmath>
#include <map>
#include <regex>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace approxeffort {

namespace {

const char* tables[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// Four decimals of rounding move the length of a unit vector by at most 1e-4.
constexpr double unit_tolerance = 2e-4;

}  // namespace

std::vector<std::pair<std::size_t, std::size_t>> committed_entries(const Grid& index) {
    validate_grid(index);
    const std::size_t n = index.slews_ns.size(), m = index.loads_pf.size();
    return {{0, 0}, {n / 2, m / 2}, {n - 1, m - 1}};
}

std::string liberty_model_digest(const std::string& liberty_text) {
    static const std::regex statement("Model file sha256 ([0-9a-f]{64})");
    std::vector<std::string> found;
    for (auto match = std::sregex_iterator(liberty_text.begin(), liberty_text.end(), statement);
         match != std::sregex_iterator(); ++match)
        found.push_back((*match)[1]);
    if (found.size() != 1)
        throw std::runtime_error("the Liberty text states " + std::to_string(found.size()) + " model digests, one expected");
    return found.front();
}

std::vector<CommittedGroup> read_committed_points(const std::string& text, const std::string& cell,
                                                  const std::string& factor_digest, const std::string& model_digest) {
    using nlohmann::json;
    std::vector<CommittedGroup> groups;
    try {
        const json points = json::parse(text);
        if (points.at("cell").get<std::string>() != cell)
            throw std::runtime_error("the file holds " + points.at("cell").get<std::string>() + ", not " + cell);
        const std::string recorded = points.at("factor_table_sha256").get<std::string>();
        if (recorded != factor_digest)
            throw std::runtime_error("factor table digest " + recorded + " differs from the current " + factor_digest);
        const std::string model = points.at("model_sha256").get<std::string>();
        if (model != model_digest)
            throw std::runtime_error("model digest " + model + " differs from " + model_digest + " of its Liberty file");
        for (const json& record : points.at("groups")) {
            CommittedGroup group;
            group.group.related_pin = record.at("related_pin").get<std::string>();
            group.group.output = record.at("output").get<std::string>();
            group.group.sense = sense_from_name(record.at("timing_sense").get<std::string>());
            for (const json& state : record.at("states")) {
                SideState side;
                side.inputs = state.at("side").get<std::map<std::string, bool>>();
                group.group.states.push_back(side);
            }
            group.index = grid_from(record.at("index"));
            for (int q = 0; q < 4; ++q) {
                const json& table = record.at("tables").at(tables[q]);
                for (const auto& [i, j] : committed_entries(group.index)) {
                    CommittedEntry entry{q, i, j, table.at("states").at(i).at(j).get<int>(),
                                         table.at("points").at(i).at(j).get<Coded>()};
                    if (entry.state < 0 || static_cast<std::size_t>(entry.state) >= group.group.states.size())
                        throw std::runtime_error(std::string(tables[q]) + " state " + std::to_string(entry.state) +
                                                 " is no state of its group");
                    double length = 0;
                    for (double value : entry.x) length += value * value;
                    if (!(std::fabs(std::sqrt(length) - 1.0) <= unit_tolerance))
                        throw std::runtime_error(std::string(tables[q]) + " point of entry (" + std::to_string(i) + ", " +
                                                 std::to_string(j) + ") is no unit vector");
                    group.entries.push_back(entry);
                }
            }
            groups.push_back(group);
        }
    } catch (const json::exception& error) {
        throw std::runtime_error(cell + " points: " + error.what());
    } catch (const std::invalid_argument& error) {
        throw std::runtime_error(cell + " points: " + error.what());
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(cell + " points: " + error.what());
    }
    if (groups.empty()) throw std::runtime_error(cell + " points: no timing group");
    return groups;
}

}  // namespace approxeffort
