// ============================================================================
// ci_cost.cpp : CI stage times from run counts and measured rates
// ============================================================================
#include "study/ci_cost.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <Eigen/Dense>

#include "check/window_check.hpp"
#include "study/transient_count.hpp"
#include "spice/cache.hpp"

namespace approxeffort {

namespace {

bool is_note(const std::string& line) {
    return line.rfind("Command exited with non-zero status ", 0) == 0 ||
           line.rfind("Command terminated by signal ", 0) == 0;
}

std::string trimmed(const std::string& line) {
    const auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = line.find_last_not_of(" \t\r");
    return line.substr(first, last - first + 1);
}

std::string seconds_text(double value, const char* pattern = "%.0f") {
    char text[32];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

}  // namespace

// ============================================================================
// measured times
// ============================================================================

CpuTimes read_cpu_times(std::istream& in, const std::string& name) {
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line))
        if (!trimmed(line).empty()) lines.push_back(trimmed(line));
    if (lines.empty()) throw std::runtime_error(name + " holds no times");
    for (std::size_t i = 0; i + 1 < lines.size(); ++i)
        if (!is_note(lines[i])) throw std::runtime_error(name + ": unexpected line '" + lines[i] + "'");

    std::istringstream fields(lines.back());
    CpuTimes times;
    std::string rest;
    if (!(fields >> times.user_s >> times.system_s >> times.elapsed_s) || (fields >> rest))
        throw std::runtime_error(name + ": '" + lines.back() + "' is not user, system and elapsed seconds");
    for (double value : {times.user_s, times.system_s, times.elapsed_s})
        if (!std::isfinite(value) || value < 0)
            throw std::runtime_error(name + ": '" + lines.back() + "' holds a negative or infinite time");
    return times;
}

CpuTimes read_cpu_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + " is missing; the deck's CPU time was not recorded");
    return read_cpu_times(in, path);
}

// ============================================================================
// rates
// ============================================================================

const CellRate& RateFit::rate(const std::string& cell) const {
    const auto found = cells.find(cell);
    if (found == cells.end()) throw std::runtime_error("no measured rate for " + cell);
    return found->second;
}

RateFit fit_rates(const std::vector<TimedDeck>& decks) {
    RateFit fit;
    std::set<std::string> hashes;
    for (const auto& deck : decks) {
        if (deck.transients < 1) throw std::runtime_error("deck " + deck.hash + " has no transients");
        if (!std::isfinite(deck.cpu_s) || deck.cpu_s < 0)
            throw std::runtime_error("deck " + deck.hash + " has no valid CPU time");
        if (!hashes.insert(deck.hash).second) throw std::runtime_error("deck " + deck.hash + " is timed twice");
        CellRate& cell = fit.cells[deck.cell];
        ++cell.decks;
        cell.transients += deck.transients;
        cell.cpu_s += deck.cpu_s;
    }
    for (const auto& [name, cell] : fit.cells)
        if (cell.decks < least_decks_per_cell)
            throw std::runtime_error(name + " has " + std::to_string(cell.decks) + " timed deck(s), the rate fit needs " +
                                     std::to_string(least_decks_per_cell));
    if (fit.cells.empty()) throw std::runtime_error("no timed decks to fit rates to");

    // one column for the load, one for each cell
    std::vector<std::string> names;
    for (const auto& entry : fit.cells) names.push_back(entry.first);
    const Eigen::Index rows = static_cast<Eigen::Index>(decks.size());
    const Eigen::Index columns = static_cast<Eigen::Index>(names.size()) + 1;
    Eigen::MatrixXd design = Eigen::MatrixXd::Zero(rows, columns);
    Eigen::VectorXd cpu(rows);
    for (Eigen::Index i = 0; i < rows; ++i) {
        const TimedDeck& deck = decks[static_cast<std::size_t>(i)];
        const auto column = std::find(names.begin(), names.end(), deck.cell) - names.begin();
        design(i, 0) = 1.0;
        design(i, 1 + column) = static_cast<double>(deck.transients);
        cpu(i) = deck.cpu_s;
    }
    const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(design);
    if (qr.rank() < columns)
        throw std::runtime_error("the timed decks do not fix the model load and every cell's rate apart");
    const Eigen::VectorXd solution = qr.solve(cpu);

    fit.load_s = solution(0);
    if (!(fit.load_s > 0)) throw std::runtime_error("the fitted model load " + seconds_text(fit.load_s, "%.3g") +
                                                    " s is not positive");
    for (std::size_t c = 0; c < names.size(); ++c) {
        const double rate = solution(static_cast<Eigen::Index>(c) + 1);
        if (!(rate > 0))
            throw std::runtime_error("the fitted rate of " + names[c] + ", " + seconds_text(rate, "%.3g") +
                                     " s a transient, is not positive");
        fit.cells[names[c]].per_transient_s = rate;
    }

    // residuals and the run
    const Eigen::VectorXd residual = cpu - design * solution;
    fit.rms_residual_s = std::sqrt(residual.squaredNorm() / static_cast<double>(rows));
    fit.decks = static_cast<int>(rows);
    for (Eigen::Index i = 0; i < rows; ++i) {
        KindResidual& kind = fit.kinds[decks[static_cast<std::size_t>(i)].kind];
        ++kind.decks;
        kind.mean_s += residual(i);
        if (std::fabs(residual(i)) > std::fabs(kind.worst_s)) kind.worst_s = residual(i);
    }
    for (auto& entry : fit.kinds) entry.second.mean_s /= entry.second.decks;
    std::string joined;
    for (const auto& hash : hashes) joined += hash + "\n";
    fit.run = sha256_hex(joined);
    return fit;
}

// ============================================================================
// stages and budgets
// ============================================================================

CostPart simulated_part(const std::string& name, const std::string& cell, const std::string& basis, long transients,
                        long decks, long longest_transients, double rate_s, double load_s) {
    if (transients < 0 || decks < 0 || longest_transients < 0 || longest_transients > transients)
        throw std::runtime_error(name + " of " + cell + ": counts are out of order");
    if (transients > 0 && decks < 1) throw std::runtime_error(name + " of " + cell + ": transients without a deck");
    if (!(rate_s > 0) || !(load_s > 0))
        throw std::runtime_error(name + " of " + cell + ": rate and load must be positive");
    CostPart part;
    part.name = name;
    part.cell = cell;
    part.basis = basis;
    part.transients = transients;
    part.decks = decks;
    part.cpu_s = static_cast<double>(decks) * load_s + static_cast<double>(transients) * rate_s;
    part.longest_deck_s = decks > 0 ? load_s + static_cast<double>(longest_transients) * rate_s : 0.0;
    return part;
}

CostPart recorded_part(const std::string& name, const std::string& cell, const std::string& basis,
                       const std::vector<double>& deck_cpu_s) {
    if (deck_cpu_s.empty()) throw std::runtime_error(name + " of " + cell + ": no decks");
    CostPart part;
    part.name = name;
    part.cell = cell;
    part.basis = basis;
    part.decks = static_cast<long>(deck_cpu_s.size());
    for (double cpu : deck_cpu_s) {
        if (!std::isfinite(cpu) || cpu < 0) throw std::runtime_error(name + " of " + cell + ": a deck has no valid CPU time");
        part.cpu_s += cpu;
        part.longest_deck_s = std::max(part.longest_deck_s, cpu);
    }
    return part;
}

CostPart measured_part(const std::string& name, const std::string& basis, double cpu_s, double elapsed_s) {
    if (!std::isfinite(cpu_s) || cpu_s < 0 || !std::isfinite(elapsed_s) || elapsed_s < 0)
        throw std::runtime_error(name + ": measured times must be non-negative");
    CostPart part;
    part.name = name;
    part.basis = basis;
    part.cpu_s = cpu_s;
    part.elapsed_s = elapsed_s;
    part.measured = true;
    return part;
}

long CostStage::transients() const {
    long total = 0;
    for (const auto& part : parts) total += part.transients;
    return total;
}

long CostStage::decks() const {
    long total = 0;
    for (const auto& part : parts) total += part.decks;
    return total;
}

double CostStage::cpu_s() const {
    double total = 0;
    for (const auto& part : parts) total += part.cpu_s;
    return total;
}

double CostStage::wall_s(int cores) const {
    if (cores < 1) throw std::runtime_error("a stage needs at least one core");
    double measured = 0;
    std::vector<std::string> steps;
    std::map<std::string, std::pair<double, double>> simulated;   // CPU and longest deck of each step
    for (const auto& part : parts) {
        if (part.measured) {
            measured += part.elapsed_s;
            continue;
        }
        const std::string step = steps_in_turn ? part.name : "";
        if (simulated.find(step) == simulated.end()) steps.push_back(step);
        auto& [cpu, longest] = simulated[step];
        cpu += part.cpu_s;
        longest = std::max(longest, part.longest_deck_s);
    }
    double wall = measured;
    for (const auto& step : steps) wall += std::max(simulated[step].first / cores, simulated[step].second);
    return wall;
}

CostPlan plan_budgets(std::vector<CostStage> stages, int cores, int total_min, int least_margin_min,
                      double headroom) {
    if (cores < 1) throw std::runtime_error("the plan needs at least one core");
    if (!(headroom >= 0)) throw std::runtime_error("the headroom must not be negative");
    CostPlan plan;
    plan.cores = cores;
    plan.total_min = total_min;
    plan.least_margin_min = least_margin_min;
    plan.headroom = headroom;
    int budgets = 0;
    for (auto& stage : stages) {
        if (stage.parts.empty()) throw std::runtime_error("stage " + stage.name + " has no parts");
        const double minutes = stage.wall_s(cores) * (1.0 + headroom) / 60.0;
        stage.budget_min = std::max(1, static_cast<int>(std::ceil(minutes - 1e-9)));
        budgets += stage.budget_min;
    }
    plan.stages = std::move(stages);
    plan.margin_min = total_min - budgets;
    plan.fits = plan.margin_min >= least_margin_min;
    return plan;
}

std::size_t slowest_stage(const CostPlan& plan) {
    if (plan.stages.empty()) throw std::runtime_error("the plan has no stages");
    std::size_t slowest = 0;
    for (std::size_t i = 1; i < plan.stages.size(); ++i)
        if (plan.stages[i].wall_s(plan.cores) > plan.stages[slowest].wall_s(plan.cores)) slowest = i;
    return slowest;
}

double load_share(const std::vector<CostPart>& parts, double load_s) {
    double loads = 0, cpu = 0;
    for (const auto& part : parts)
        if (part.decks > 0) {
            loads += static_cast<double>(part.decks) * load_s;
            cpu += part.cpu_s;
        }
    if (!(cpu > 0)) return -1;
    return std::min(1.0, loads / cpu);
}

std::vector<std::string> cost_lines(const CostPlan& plan, double load_s) {
    std::vector<std::string> lines;
    char line[256];
    const std::string cores = std::to_string(plan.cores);
    auto share_text = [&](const std::vector<CostPart>& parts) {
        const double share = load_share(parts, load_s);
        return share < 0 ? std::string("-") : seconds_text(100 * share) + "%";
    };
    for (std::size_t s = 0; s < plan.stages.size(); ++s) {
        const CostStage& stage = plan.stages[s];
        lines.push_back("Stage " + std::to_string(s + 1) + ": " + stage.name);
        std::snprintf(line, sizeof line, "  %-30s %-12s %-26s %10s %6s %8s %6s", "part", "cell", "basis", "transients",
                      "decks", "CPU s", "load");
        lines.push_back(line);
        for (const auto& part : stage.parts) {
            std::snprintf(line, sizeof line, "  %-30s %-12s %-26s %10ld %6ld %8.0f %6s", part.name.c_str(),
                          part.cell.c_str(), part.basis.c_str(), part.transients, part.decks, part.cpu_s,
                          share_text({part}).c_str());
            lines.push_back(line);
        }
        std::snprintf(line, sizeof line, "  %-30s %-12s %-26s %10ld %6ld %8.0f %6s", "stage total", "", "",
                      stage.transients(), stage.decks(), stage.cpu_s(), share_text(stage.parts).c_str());
        lines.push_back(line);
        lines.push_back("  wall on " + cores + " cores " + seconds_text(stage.wall_s(plan.cores)) +
                        " s, proposed budget " + std::to_string(stage.budget_min) + " min");
        lines.push_back("");
    }

    lines.push_back("Budgets on " + cores + " cores (wall time plus " + seconds_text(plan.headroom * 100) +
                    "%, rounded up to whole minutes)");
    std::snprintf(line, sizeof line, "  %-6s %10s %6s %8s %8s %10s  %s", "stage", "transients", "decks", "CPU s",
                  "wall s", "budget min", "name");
    lines.push_back(line);
    long transients = 0, decks = 0;
    double cpu = 0, wall = 0;
    for (std::size_t s = 0; s < plan.stages.size(); ++s) {
        const CostStage& stage = plan.stages[s];
        std::snprintf(line, sizeof line, "  %-6zu %10ld %6ld %8.0f %8.0f %10d  %s", s + 1, stage.transients(),
                      stage.decks(), stage.cpu_s(), stage.wall_s(plan.cores), stage.budget_min, stage.name.c_str());
        lines.push_back(line);
        transients += stage.transients();
        decks += stage.decks();
        cpu += stage.cpu_s();
        wall += stage.wall_s(plan.cores);
    }
    std::snprintf(line, sizeof line, "  %-6s %10s %6s %8s %8s %10d  %s", "", "", "", "", "", plan.margin_min, "margin");
    lines.push_back(line);
    std::snprintf(line, sizeof line, "  %-6s %10ld %6ld %8.0f %8.0f %10d  %s", "", transients, decks, cpu, wall,
                  plan.total_min, "total");
    lines.push_back(line);
    lines.push_back(std::string(plan.fits ? "Fits" : "Does not fit") + ": the budgets leave " +
                    std::to_string(plan.margin_min) + " min of " + std::to_string(plan.total_min) +
                    ", and the plan keeps at least " + std::to_string(plan.least_margin_min) + " min.");
    return lines;
}

// ============================================================================
// deck rule
// ============================================================================

StepCount step_count(const std::vector<BlockShape>& blocks, std::size_t max_passes) {
    if (blocks.empty()) throw std::runtime_error("a step has no blocks");

    // Only the axis lengths matter to the split, so the benches carry
    // placeholder values.
    std::vector<ArcBench> benches;
    for (const auto& shape : blocks) {
        if (shape.points == 0 || shape.slews == 0 || shape.loads == 0)
            throw std::runtime_error("a step block has no passes");
        ArcBench bench;
        bench.label = "block " + std::to_string(benches.size());
        bench.points.resize(shape.points);
        for (std::size_t i = 0; i < shape.slews; ++i) bench.slews_ns.push_back(static_cast<double>(i + 1));
        for (std::size_t j = 0; j < shape.loads; ++j) bench.loads_pf.push_back(static_cast<double>(j + 1));
        benches.push_back(bench);
    }

    StepCount count;
    for (const auto& deck : split_deck(benches, max_passes)) {
        long passes = 0;
        for (const auto& part : deck) passes += static_cast<long>(pass_count(part.bench));
        count.passes += passes;
        count.longest = std::max(count.longest, transients_per_pass * passes);
        ++count.decks;
    }
    count.transients = transients_per_pass * count.passes;
    return count;
}

// ============================================================================
// window check
// ============================================================================

WindowCount window_count() {
    const BlockShape block{window_check_points().size(), window_check_places_per_axis, window_check_places_per_axis};
    WindowCount count;
    count.step = step_count({block, block});
    count.fixed_transients = transients_per_pass * static_cast<long>(block.points * block.slews * block.loads);
    count.windowed_transients = count.step.transients - count.fixed_transients;
    return count;
}

double fixed_window_rate(const std::vector<TimedDeck>& fixed_decks) {
    if (fixed_decks.empty()) throw std::runtime_error("no fixed-window deck to price the window check's fixed block");
    double sum = 0;
    for (const auto& deck : fixed_decks) {
        if (deck.transients < 1) throw std::runtime_error("fixed-window deck " + deck.hash + " has no transients");
        sum += deck.cpu_s / static_cast<double>(deck.transients);
    }
    const double rate = sum / static_cast<double>(fixed_decks.size());
    if (!(rate > 0))
        throw std::runtime_error("the fixed-window decks give " + seconds_text(rate, "%.3g") +
                                 " s a transient, which is not positive");
    return rate;
}

// ============================================================================
// later checks
// ============================================================================

LaterCounts later_counts(long sub_grid_nodes, long gate_positions) {
    if (sub_grid_nodes < 4 || gate_positions < 0)
        throw std::runtime_error("a sub-grid has at least 4 nodes and no negative count of gate positions");
    const std::size_t positions = static_cast<std::size_t>(sub_grid_nodes + gate_positions);
    LaterCounts counts;
    counts.playback = step_count({{tables_per_group * positions, 1, 1}});
    counts.sigma = step_count({{sigma_points, sigma_entries, 1}});
    counts.monte_carlo = step_count({{monte_carlo_samples, monte_carlo_entries, 1}});
    return counts;
}

StepCount committed_count() { return step_count({{tables_per_group * committed_entries, 1, 1}}); }

std::size_t nearest_load_range(double largest_load_pf, const std::vector<double>& sample_largest_loads_pf) {
    if (sample_largest_loads_pf.empty()) throw std::runtime_error("no sample cell to price a committed cell by");
    if (!(largest_load_pf > 0) || !std::isfinite(largest_load_pf))
        throw std::runtime_error("a committed cell's largest load is not a positive capacitance");
    std::size_t nearest = 0;
    double best = 0;
    for (std::size_t i = 0; i < sample_largest_loads_pf.size(); ++i) {
        const double load = sample_largest_loads_pf[i];
        if (!(load > 0) || !std::isfinite(load))
            throw std::runtime_error("a sample cell's largest load is not a positive capacitance");
        const double distance = std::fabs(std::log(load / largest_load_pf));
        const double tolerance = 1e-12;
        if (i == 0 || distance < best - tolerance ||
            (distance < best + tolerance && load > sample_largest_loads_pf[nearest])) {
            nearest = i;
            best = distance;
        }
    }
    return nearest;
}

// ============================================================================
// sample and chains
// ============================================================================

const std::vector<std::string>& ci_sample() {
    static const std::vector<std::string> cells{"inv_1", "bufinv_8", "a21oi_1"};
    return cells;
}

const std::vector<std::string>& committed_cells() {
    static const std::vector<std::string> cells{"buf_1", "nand2_1", "mux2i_1", "nand3b_4", "o2bb2ai_2", "fa_1"};
    return cells;
}

void check_ci_sample(const std::vector<std::string>& cells) {
    std::vector<std::string> given = cells, fixed = ci_sample();
    std::sort(given.begin(), given.end());
    std::sort(fixed.begin(), fixed.end());
    if (given != fixed) {
        std::string named;
        for (const auto& cell : ci_sample()) named += (named.empty() ? "" : ", ") + cell;
        throw std::runtime_error("the CI sample is fixed at " + named + ", each given once");
    }
}

const std::vector<ChainCircuit>& chain_circuits() {
    static const std::vector<ChainCircuit> circuits{{"series", {"bufinv_8", "a21oi_1", "inv_1"}},
                                                    {"reconvergent", {"bufinv_8", "inv_1", "a21oi_1"}}};
    return circuits;
}

void check_chain_members(const ChainCircuit& circuit, const std::vector<std::string>& sample) {
    if (circuit.cells.empty()) throw std::runtime_error("the " + circuit.name + " chain has no cells");
    for (const auto& cell : circuit.cells)
        if (std::find(sample.begin(), sample.end(), cell) == sample.end())
            throw std::runtime_error("the " + circuit.name + " chain holds " + cell +
                                     ", which is not in the sample, so CI builds no model of it");
}

StepCount chain_count() {
    return step_count({{monte_carlo_samples, 1, 1}, {monte_carlo_samples, 1, 1}, {1, 1, 1}});
}

}  // namespace approxeffort
