// ============================================================================
// workspace.hpp : build folders, deck emission and stage state
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "cell/kit.hpp"
#include "cell/netlist.hpp"
#include "spice/arc_deck.hpp"

namespace approxeffort {

struct Workspace {
    std::string root = ".";          // project root, holds decks/
    std::string build = "build";
    KitPaths kit;
    Conditions conditions;

    std::string deck_template(const std::string& name) const;
    std::string work(const std::string& cell) const;
    std::string results(const std::string& hash) const;
    bool has_results(const std::string& hash) const;

    // Writes build/decks/HASH.sp and returns HASH, the SHA-256 of the text.
    std::string emit_deck(const std::string& text) const;

    DeckContext deck_context() const;

    nlohmann::json read_json(const std::string& path) const;
    void write_json(const std::string& path, const nlohmann::json& value) const;
    void write_runs(const std::string& path, const std::vector<std::string>& hashes) const;
    std::vector<std::string> read_runs(const std::string& path) const;
};

Workspace open_workspace(const std::string& root, const std::string& build, const std::string& pdk_root,
                         const std::string& library);

FactorTable factor_table_from_json(const nlohmann::json& json);
nlohmann::json factor_table_to_json(const FactorTable& table);

}  // namespace approxeffort
