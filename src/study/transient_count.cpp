// ============================================================================
// transient_count.cpp : surrogate transients against brute-force Monte Carlo
// ============================================================================
#include "study/transient_count.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>

#include "common/table.hpp"

namespace approxeffort {

using nlohmann::json;

namespace {

bool is_hex_hash(const std::string& text) {
    if (text.size() != 64) return false;
    for (char c : text)
        if (!((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f'))) return false;
    return true;
}

const json& field(const json& record, const char* name, const std::string& where) {
    if (!record.is_object()) throw std::runtime_error(where + ": deck record is not an object");
    const auto found = record.find(name);
    if (found == record.end()) throw std::runtime_error(where + ": deck record has no " + name);
    return *found;
}

bool is_count(const json& value) { return value.is_number_integer() && value.get<long long>() >= 0; }

std::size_t index_field(const json& record, const char* name, const std::string& where) {
    const json& value = field(record, name, where);
    if (!is_count(value)) throw std::runtime_error(where + ": " + name + " is not a whole number");
    return value.get<std::size_t>();
}

// positive, finite and strictly increasing
std::size_t axis_length(const json& record, const char* name, const std::string& where) {
    const json& axis = field(record, name, where);
    if (!axis.is_array() || axis.empty()) throw std::runtime_error(where + ": " + name + " is not a list of values");
    double last = 0;
    for (const auto& value : axis) {
        if (!value.is_number() || !std::isfinite(value.get<double>()) || !(value.get<double>() > last))
            throw std::runtime_error(where + ": " + name + " holds a value that is not positive and increasing");
        last = value.get<double>();
    }
    return axis.size();
}

std::size_t point_count(const json& record, const std::string& where) {
    const json& points = field(record, "points", where);
    if (!points.is_array() || points.empty()) throw std::runtime_error(where + ": points is not a list of points");
    for (const auto& point : points) {
        if (!point.is_array() || point.size() != 4)
            throw std::runtime_error(where + ": a point has not four coordinates");
        for (const auto& x : point)
            if (!x.is_number() || !std::isfinite(x.get<double>()))
                throw std::runtime_error(where + ": a point coordinate is not a number");
    }
    return points.size();
}

const char* stage_kind(const std::string& kind) {
    if (kind == "design") return "design";
    if (kind == "shift_slew_middles" || kind == "shift_load_middles" || kind == "shift_nodes") return "shift";
    return nullptr;
}

const json& groups_of(const json& file, const std::string& stage, std::size_t groups) {
    if (!file.is_object()) throw std::runtime_error(stage + " file is not an object");
    const auto found = file.find("groups");
    if (found == file.end() || !found->is_array())
        throw std::runtime_error(stage + " file has no list of groups");
    if (found->size() != groups)
        throw std::runtime_error(stage + " file holds " + std::to_string(found->size()) + " groups, recognition " +
                                 std::to_string(groups));
    for (std::size_t g = 0; g < groups; ++g) {
        const auto settled = (*found)[g].find("settled");
        if (settled == (*found)[g].end() || !settled->is_boolean() || !settled->get<bool>())
            throw std::runtime_error(stage + " group " + std::to_string(g) + " has not settled");
    }
    return *found;
}

const json& decks_of(const json& file, const std::string& stage) {
    const auto found = file.find("decks");
    if (found == file.end() || !found->is_array()) throw std::runtime_error(stage + " file has no list of decks");
    return *found;
}

std::string ratio_text(long brute_force, long surrogate) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f", count_ratio(brute_force, surrogate));
    return text;
}

}  // namespace

DeckCount read_deck_count(const json& record, const std::string& stage,
                          const std::vector<std::size_t>& states_per_group) {
    const std::string where = stage + " deck";
    DeckCount count;
    const json& hash = field(record, "hash", where);
    if (!hash.is_string() || !is_hex_hash(hash.get<std::string>()))
        throw std::runtime_error(where + ": hash is not a SHA-256 in hex");
    count.hash = hash.get<std::string>();
    const std::string named = where + " " + count.hash.substr(0, 8);

    count.group = index_field(record, "group", named);
    count.state = index_field(record, "state", named);
    if (count.group >= states_per_group.size())
        throw std::runtime_error(named + ": group " + std::to_string(count.group) + " is not in recognition");
    if (count.state >= states_per_group[count.group])
        throw std::runtime_error(named + ": state " + std::to_string(count.state) + " is not in group " +
                                 std::to_string(count.group));

    const json& blocks = field(record, "blocks", named);
    if (!blocks.is_array() || blocks.empty()) throw std::runtime_error(named + ": blocks is not a list of blocks");
    for (const json& block : blocks) {
        const json& kind = field(block, "kind", named);
        const char* mapped = nullptr;
        if (stage == "sweep")
            mapped = kind.is_string() && (kind.get<std::string>() == "fixed" || kind.get<std::string>() == "edges")
                         ? "sweep"
                         : nullptr;
        else
            mapped = kind.is_string() ? stage_kind(kind.get<std::string>()) : nullptr;
        if (!mapped)
            throw std::runtime_error(named + ": kind " + kind.dump() + " is no kind of the " + stage + " stage");
        const long transients = transients_per_pass * static_cast<long>(point_count(block, named) *
                                                                         axis_length(block, "slews_ns", named) *
                                                                         axis_length(block, "loads_pf", named));
        if (count.kind.empty()) count.kind = mapped;
        count.transients += transients;
        (std::string(mapped) == "sweep" ? count.sweep : std::string(mapped) == "design" ? count.design : count.shift) +=
            transients;
    }
    return count;
}

namespace {

long total(const std::vector<StateCount>& states, long StateCount::*member) {
    long sum = 0;
    for (const auto& state : states) sum += state.*member;
    return sum;
}

}  // namespace

long CellCount::sweep() const { return total(states, &StateCount::sweep); }
long CellCount::design() const { return total(states, &StateCount::design); }
long CellCount::shift() const { return total(states, &StateCount::shift); }
long CellCount::surrogate() const { return sweep() + design() + shift(); }
long CellCount::brute_force() const { return total(states, &StateCount::brute_force); }

long CellCount::brute_force_design_states() const {
    long total = 0;
    for (const auto& state : states)
        if (state.design_state) total += state.brute_force;
    return total;
}

double count_ratio(long brute_force, long surrogate) {
    if (surrogate <= 0) throw std::runtime_error("no surrogate transients to compare the brute force with");
    return static_cast<double>(brute_force) / static_cast<double>(surrogate);
}

CellCount count_transients(const json& sweep, const json& surface, const std::vector<std::size_t>& states_per_group,
                           int samples) {
    if (samples < 1) throw std::runtime_error("the brute force needs at least one sample");
    const json& sweep_groups = groups_of(sweep, "sweep", states_per_group.size());
    const json& surface_groups = groups_of(surface, "surface", states_per_group.size());

    // states, written index and design states
    CellCount count;
    count.samples = samples;
    std::vector<std::size_t> first(states_per_group.size());
    for (std::size_t g = 0; g < states_per_group.size(); ++g) {
        Grid index;
        try {
            index = grid_from(sweep_groups[g].at("index"));
        } catch (const std::exception& error) {
            throw std::runtime_error("sweep group " + std::to_string(g) + " has no written index: " + error.what());
        }
        first[g] = count.states.size();
        for (std::size_t s = 0; s < states_per_group[g]; ++s) {
            StateCount state;
            state.group = g;
            state.state = s;
            state.slews = index.slews_ns.size();
            state.loads = index.loads_pf.size();
            state.brute_force =
                transients_per_pass * static_cast<long>(samples) * static_cast<long>(state.slews * state.loads);
            count.states.push_back(state);
        }
        const auto design_states = surface_groups[g].find("states");
        if (design_states == surface_groups[g].end() || !design_states->is_array() || design_states->empty())
            throw std::runtime_error("surface group " + std::to_string(g) + " has no design states");
        for (const auto& s : *design_states) {
            if (!is_count(s) || s.get<std::size_t>() >= states_per_group[g])
                throw std::runtime_error("surface group " + std::to_string(g) + " names design state " + s.dump() +
                                         ", which is not in recognition");
            count.states[first[g] + s.get<std::size_t>()].design_state = true;
        }
    }

    // decks, once per hash
    std::map<std::string, json> seen;
    auto add = [&](const json& decks, const std::string& stage, std::size_t& deck_total) {
        for (const auto& record : decks) {
            const DeckCount deck = read_deck_count(record, stage, states_per_group);
            const auto [at, fresh] = seen.emplace(deck.hash, record);
            if (!fresh) {
                if (at->second != record)
                    throw std::runtime_error(stage + " deck " + deck.hash.substr(0, 8) +
                                             " is recorded twice with different contents");
                continue;
            }
            ++deck_total;
            StateCount& state = count.states[first[deck.group] + deck.state];
            if (deck.kind != "sweep" && !state.design_state)
                throw std::runtime_error(stage + " deck " + deck.hash.substr(0, 8) + " runs state " +
                                         std::to_string(deck.state) + " of group " + std::to_string(deck.group) +
                                         ", which is no design state");
            state.sweep += deck.sweep;
            state.design += deck.design;
            state.shift += deck.shift;
        }
    };
    add(decks_of(sweep, "sweep"), "sweep", count.sweep_decks);
    add(decks_of(surface, "surface"), "surface", count.surface_decks);

    for (const auto& state : count.states)
        if (state.sweep == 0)
            throw std::runtime_error("state " + std::to_string(state.state) + " of group " + std::to_string(state.group) +
                                     " has no nominal sweep deck");
    return count;
}

std::vector<std::string> transient_count_lines(const CellCount& count, const std::vector<std::string>& group_labels,
                                               const std::vector<std::vector<std::string>>& state_labels) {
    std::vector<std::string> lines;
    lines.push_back("Transient counts against a brute-force Monte Carlo of the written tables (" +
                    std::to_string(count.samples) + " samples at every entry)");
    lines.push_back("  Each entry takes two transients, one per output edge. The surrogate runs every side state in the");
    lines.push_back("  nominal sweep and its design states (*) in the design and the shift check. The brute force runs");
    lines.push_back("  every side state of the group at every sample, because without the nominal sweep no state of");
    lines.push_back("  the group's sense can be ruled out as slowest.");
    char line[256];
    std::snprintf(line, sizeof line, "  %-26s %-16s %-7s %8s %8s %8s %10s %12s %8s", "group", "state", "index", "sweep",
                  "design", "shift", "surrogate", "brute force", "ratio");
    lines.push_back(line);
    for (const auto& state : count.states) {
        if (state.group >= group_labels.size() || state.group >= state_labels.size() ||
            state.state >= state_labels[state.group].size())
            throw std::runtime_error("no label for state " + std::to_string(state.state) + " of group " +
                                     std::to_string(state.group));
        const std::string label = state_labels[state.group][state.state] + (state.design_state ? " *" : "");
        const std::string index = std::to_string(state.slews) + "x" + std::to_string(state.loads);
        std::snprintf(line, sizeof line, "  %-26s %-16s %-7s %8ld %8ld %8ld %10ld %12ld %8s",
                      group_labels[state.group].c_str(), label.c_str(), index.c_str(), state.sweep, state.design,
                      state.shift, state.surrogate(), state.brute_force,
                      ratio_text(state.brute_force, state.surrogate()).c_str());
        lines.push_back(line);
    }
    std::snprintf(line, sizeof line, "  %-26s %-16s %-7s %8ld %8ld %8ld %10ld %12ld %8s", "cell total", "", "",
                  count.sweep(), count.design(), count.shift(), count.surrogate(), count.brute_force(),
                  ratio_text(count.brute_force(), count.surrogate()).c_str());
    lines.push_back(line);
    lines.push_back("  Decks: nominal sweep " + std::to_string(count.sweep_decks) + ", design and shift check " +
                    std::to_string(count.surface_decks) + ". A brute force on the design states alone runs " +
                    std::to_string(count.brute_force_design_states()) + " transients, " +
                    ratio_text(count.brute_force_design_states(), count.surrogate()) + " times the surrogate's.");
    return lines;
}

}  // namespace approxeffort
