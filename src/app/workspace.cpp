// ============================================================================
// workspace.cpp : build folders, deck emission and stage state
// ============================================================================
#include "app/workspace.hpp"

#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <stdexcept>

#include "spice/cache.hpp"

namespace approxeffort {

namespace fs = std::filesystem;

Workspace open_workspace(const std::string& root, const std::string& build, const std::string& pdk_root,
                         const std::string& library) {
    Workspace workspace;
    workspace.root = root;
    workspace.build = build;
    workspace.kit = kit_paths(pdk_root, library);
    return workspace;
}

std::string Workspace::deck_template(const std::string& name) const { return read_text(root + "/decks/" + name); }

std::string Workspace::work(const std::string& cell) const { return build + "/work/" + cell; }

std::string Workspace::results(const std::string& hash) const { return build + "/runs/" + hash + "/results.txt"; }

bool Workspace::has_results(const std::string& hash) const { return fs::exists(results(hash)); }

std::string Workspace::emit_deck(const std::string& text) const {
    const std::string hash = sha256_hex(text);
    const std::string path = build + "/decks/" + hash + ".sp";
    if (!fs::exists(path)) write_text(path, text);
    return hash;
}

DeckContext Workspace::deck_context() const {
    static DeckContext cached;
    static bool ready = false;
    if (!ready) {
        cached.models_lib = kit.models;
        cached.section = "tt";
        cached.netlist = kit.netlist;
        cached.ngspice = ngspice_version();
        cached.kit_digest = kit_digest(kit.models, "tt", kit.netlist);
        ready = true;
    }
    return cached;
}

nlohmann::json Workspace::read_json(const std::string& path) const {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path + "; run the stage that writes it first");
    try {
        return nlohmann::json::parse(in);
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

void Workspace::write_json(const std::string& path, const nlohmann::json& value) const {
    write_text(path, value.dump(1) + "\n");
}

void Workspace::write_runs(const std::string& path, const std::vector<std::string>& hashes) const {
    std::ostringstream text;
    for (const auto& hash : hashes) text << hash << "\n";
    write_text(path, text.str());
}

std::vector<std::string> Workspace::read_runs(const std::string& path) const {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read run list " + path);
    std::vector<std::string> hashes;
    std::string line;
    while (std::getline(in, line))
        if (!line.empty()) hashes.push_back(line);
    return hashes;
}

FactorTable factor_table_from_json(const nlohmann::json& json) {
    FactorTable table;
    try {
        table.vth_n = json.at("vth_n_volts").get<double>();
        table.vth_p = json.at("vth_p_volts").get<double>();
        table.range = json.at("range").get<double>();
        table.run = json.at("run").get<std::string>();
    } catch (const std::exception& error) {
        throw std::runtime_error(std::string("factor table: ") + error.what());
    }
    if (!(table.vth_n > 0.0) || !(table.vth_p < 0.0) || !(table.range > 0.0) || !(table.range < 1.0))
        throw std::runtime_error("factor table holds values out of range");
    return table;
}

nlohmann::json factor_table_to_json(const FactorTable& table) {
    return {{"vth_n_volts", table.vth_n}, {"vth_p_volts", table.vth_p}, {"range", table.range}, {"run", table.run}};
}

}  // namespace approxeffort
