// ============================================================================
// function.cpp : minimal sum of products of a truth table output
// ============================================================================
#include "cell/recognise.hpp"

#include <algorithm>
#include <bitset>
#include <cstdint>
#include <set>
#include <stdexcept>
#include <tuple>
#include <utility>

namespace approxeffort {

namespace {

// A cube fixes the variables outside mask to the bits of value. Variable i
// sits at bit (n-1-i), as in the truth table rows.
struct Cube {
    std::uint32_t value = 0;
    std::uint32_t mask = 0;
    bool operator<(const Cube& other) const
    {
        return std::tie(mask, value) < std::tie(other.mask, other.value);
    }
};

struct Cost {
    int literals = 0;
    int products = 0;
    bool operator<(const Cost& other) const
    {
        return std::tie(literals, products) < std::tie(other.literals, other.products);
    }
};

struct Cover {
    std::vector<Cube> products;
    Cost cost;
};

int literal_count(const Cube& cube, int variables)
{
    return variables - static_cast<int>(std::bitset<32>(cube.mask).count());
}

// Quine-McCluskey merging of the on-set into prime implicants
std::vector<Cube> prime_implicants(const std::vector<std::uint32_t>& minterms)
{
    std::set<Cube> current;
    for (auto term : minterms)
        current.insert({term, 0});

    std::vector<Cube> primes;
    while (!current.empty()) {
        std::set<Cube> merged;
        std::set<Cube> used;
        for (auto first = current.begin(); first != current.end(); ++first) {
            for (auto second = std::next(first); second != current.end(); ++second) {
                if (first->mask != second->mask)
                    continue;
                const std::uint32_t difference = first->value ^ second->value;
                if (std::bitset<32>(difference).count() != 1)
                    continue;
                merged.insert({first->value & ~difference, first->mask | difference});
                used.insert(*first);
                used.insert(*second);
            }
        }
        for (const auto& cube : current) {
            if (!used.count(cube))
                primes.push_back(cube);
        }
        current = std::move(merged);
    }
    std::sort(primes.begin(), primes.end());
    return primes;
}

// Branch and bound over the primes: the lowest uncovered minterm with the
// fewest covering primes is branched on first, so essential primes are
// taken without branching.
void search(const std::vector<Cube>& primes, const std::vector<std::uint64_t>& covers, int variables,
            std::uint64_t uncovered, std::vector<std::size_t>& chosen, Cost cost, Cover& best, bool& found)
{
    if (found && !(cost < best.cost))
        return;
    if (uncovered == 0) {
        best.products.clear();
        for (auto index : chosen)
            best.products.push_back(primes[index]);
        best.cost = cost;
        found = true;
        return;
    }

    int branch_term = -1;
    std::size_t fewest = primes.size() + 1;
    for (int term = 0; term < 64; ++term) {
        if (!((uncovered >> term) & 1u))
            continue;
        std::size_t count = 0;
        for (auto cover : covers)
            count += (cover >> term) & 1u;
        if (count < fewest) {
            fewest = count;
            branch_term = term;
        }
    }

    for (std::size_t index = 0; index < primes.size(); ++index) {
        if (!((covers[index] >> branch_term) & 1u))
            continue;
        chosen.push_back(index);
        const Cost next{cost.literals + literal_count(primes[index], variables), cost.products + 1};
        search(primes, covers, variables, uncovered & ~covers[index], chosen, next, best, found);
        chosen.pop_back();
    }
}

Cover minimal_cover(const std::vector<bool>& on, int variables)
{
    std::vector<std::uint32_t> minterms;
    std::uint64_t target = 0;
    for (std::uint32_t row = 0; row < on.size(); ++row) {
        if (on[row]) {
            minterms.push_back(row);
            target |= std::uint64_t{1} << row;
        }
    }

    const auto primes = prime_implicants(minterms);
    std::vector<std::uint64_t> covers;
    for (const auto& prime : primes) {
        std::uint64_t cover = 0;
        for (std::uint32_t row = 0; row < on.size(); ++row) {
            if ((row & ~prime.mask) == prime.value)
                cover |= std::uint64_t{1} << row;
        }
        covers.push_back(cover);
    }

    Cover best;
    bool found = false;
    std::vector<std::size_t> chosen;
    search(primes, covers, variables, target, chosen, Cost{}, best, found);
    return best;
}

// literals as (variable, complemented) in input order
std::vector<std::pair<int, bool>> literals_of(const Cube& cube, int variables)
{
    std::vector<std::pair<int, bool>> literals;
    for (int variable = 0; variable < variables; ++variable) {
        const std::uint32_t bit = std::uint32_t{1} << (variables - 1 - variable);
        if (!(cube.mask & bit))
            literals.push_back({variable, !(cube.value & bit)});
    }
    return literals;
}

// Products are ordered by their literal lists, so A1&A2 precedes B1.
std::string render(const Cover& cover, const std::vector<std::string>& names)
{
    const int variables = static_cast<int>(names.size());
    std::vector<std::vector<std::pair<int, bool>>> products;
    for (const auto& cube : cover.products)
        products.push_back(literals_of(cube, variables));
    std::sort(products.begin(), products.end());

    std::string text;
    for (const auto& product : products) {
        if (!text.empty())
            text += " | ";
        std::string term;
        for (const auto& [variable, complemented] : product) {
            if (!term.empty())
                term += "&";
            term += (complemented ? "!" : "") + names[variable];
        }
        const bool wrap = products.size() > 1 && product.size() > 1;
        text += wrap ? "(" + term + ")" : term;
    }
    return text;
}

}  // namespace

std::string function_string(const TruthTable& table, int output)
{
    check_truth_table(table);
    if (output < 0 || static_cast<std::size_t>(output) >= table.outputs.size())
        throw std::runtime_error("output index " + std::to_string(output) + " is outside the " +
                                 std::to_string(table.outputs.size()) + " outputs of the truth table");

    const std::string& name = table.outputs[output];
    const int variables = static_cast<int>(table.inputs.size());
    std::vector<bool> on, off;
    for (const auto& row : table.rows) {
        on.push_back(row[output]);
        off.push_back(!row[output]);
    }
    if (std::find(on.begin(), on.end(), true) == on.end())
        throw std::runtime_error("output " + name + " is constant 0, so it has no function or arc");
    if (std::find(off.begin(), off.end(), true) == off.end())
        throw std::runtime_error("output " + name + " is constant 1, so it has no function or arc");

    const Cover direct = minimal_cover(on, variables);
    const Cover complement = minimal_cover(off, variables);
    if (complement.cost.literals >= direct.cost.literals)
        return render(direct, table.inputs);

    // A shorter complement always has two or more products, since one
    // product of k literals complements to k single literals.
    return "!(" + render(complement, table.inputs) + ")";
}

}  // namespace approxeffort
