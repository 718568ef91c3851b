// ============================================================================
// factor_mapping.cpp : product factor mapping against literal alter lines
// ============================================================================
#include "check/factor_mapping.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "common/text.hpp"

namespace approxeffort {

namespace {

const char* const nfet_name = "nfet_01v8";
const char* const pfet_name = "pfet_01v8_hvt";

bool drives_nfet(int factor) { return factor == 1 || factor == 3; }

const MappingPass& find_pass(const std::vector<MappingPass>& passes, int factor, int sign, MappingBench bench) {
    const std::string label = bench == MappingBench::nominal
                                  ? std::string("nominal")
                                  : mapping_case_label(factor, sign) + " " + mapping_bench_name(bench);
    const MappingPass* found = nullptr;
    for (const MappingPass& pass : passes) {
        if (pass.factor != factor || pass.sign != sign || pass.bench != bench) continue;
        if (found) throw std::runtime_error("mapping pass " + label + " appears twice");
        found = &pass;
    }
    if (!found) throw std::runtime_error("mapping pass " + label + " is missing");
    return *found;
}

std::string millivolts(double volts) { return format_number_as("%.3f", volts * 1e3); }
std::string microamperes(double amperes) { return format_number_as("%.3f", amperes * 1e6); }

// differences of one device and their failures
void compare(const std::string& label, const char* device, const MappingFigures& product,
             const MappingFigures& compared, const char* against, double& vth_difference, double& current_share,
             std::vector<std::string>& failures) {
    vth_difference = product.vth - compared.vth;
    current_share = (product.drain_current - compared.drain_current) / compared.drain_current;
    if (!(std::fabs(vth_difference) <= mapping_threshold_limit_volts))
        failures.push_back(label + " " + device + " threshold " + millivolts(product.vth) + " mV against the " + against +
                           " " + millivolts(compared.vth) + " mV, limit " +
                           format_number_as("%g", mapping_threshold_limit_volts * 1e3) + " mV");
    if (!(std::fabs(current_share) <= mapping_current_share_limit))
        failures.push_back(label + " " + device + " drain current " + microamperes(product.drain_current) +
                           " uA against the " + against + " " + microamperes(compared.drain_current) + " uA, limit " +
                           format_number_as("%g", mapping_current_share_limit * 1e2) + "%");
}

}  // namespace

std::string mapping_case_label(int factor, int sign) {
    return "x" + std::to_string(factor) + (sign > 0 ? " = +1" : " = -1");
}

MappingVerdict judge_factor_mapping(const std::vector<MappingPass>& passes) {
    if (passes.size() != mapping_plan().size())
        throw std::runtime_error("factor mapping needs " + std::to_string(mapping_plan().size()) + " passes, got " +
                                 std::to_string(passes.size()));
    const MappingPass& nominal = find_pass(passes, 0, 0, MappingBench::nominal);
    MappingVerdict verdict;
    for (int factor = 1; factor <= 4; ++factor)
        for (int sign : {1, -1}) {
            const MappingPass& product = find_pass(passes, factor, sign, MappingBench::product);
            const MappingPass& reference = find_pass(passes, factor, sign, MappingBench::reference);
            const bool nfet = drives_nfet(factor);
            const std::string label = mapping_case_label(factor, sign);
            MappingCase result;
            result.factor = factor;
            result.sign = sign;

            // driven device against the reference, the other against nominal
            const MappingFigures& driven = nfet ? product.nfet : product.pfet;
            const MappingFigures& other = nfet ? product.pfet : product.nfet;
            compare(label, nfet ? nfet_name : pfet_name, driven, nfet ? reference.nfet : reference.pfet, "reference",
                    result.driven_vth_difference, result.driven_current_share, verdict.failures);
            compare(label, nfet ? pfet_name : nfet_name, other, nfet ? nominal.pfet : nominal.nfet, "nominal",
                    result.other_vth_difference, result.other_current_share, verdict.failures);

            // physical shifts
            const MappingFigures& base = nfet ? nominal.nfet : nominal.pfet;
            result.vth_shift = driven.vth - base.vth;
            result.delvto_applied = driven.delvto - base.delvto;
            result.current_shift_share = (driven.drain_current - base.drain_current) / base.drain_current;
            result.mulu0_step = driven.mulu0 - 1.0;
            verdict.cases.push_back(result);
        }
    verdict.pass = verdict.failures.empty();
    return verdict;
}

std::string factor_mapping_report(const MappingVerdict& verdict) {
    std::ostringstream text;
    char row[200];
    text << "Table 1 gives the product pass against the reference pass on the driven device and against the\n"
         << "nominal pass on the other device. Limits are "
         << format_number_as("%g", mapping_threshold_limit_volts * 1e3) << " mV of threshold and "
         << format_number_as("%g", mapping_current_share_limit * 1e2) << "% of drain current.\n\n"
         << "Table 1. Product differences\n";
    std::snprintf(row, sizeof row, "%-9s %-14s %10s %9s   %-14s %10s %9s\n", "case", "driven", "dVth mV", "dI %",
                  "other", "dVth mV", "dI %");
    text << row;
    for (const MappingCase& item : verdict.cases) {
        const bool nfet = drives_nfet(item.factor);
        std::snprintf(row, sizeof row, "%-9s %-14s %10.4f %9.4f   %-14s %10.4f %9.4f\n",
                      mapping_case_label(item.factor, item.sign).c_str(), nfet ? nfet_name : pfet_name,
                      item.driven_vth_difference * 1e3, item.driven_current_share * 1e2, nfet ? pfet_name : nfet_name,
                      item.other_vth_difference * 1e3, item.other_current_share * 1e2);
        text << row;
    }

    text << "\nTable 2 gives the shifts of the driven device in the product pass against the nominal pass, next\n"
         << "to the delvto and mulu0 read back. They are not judged.\n\n"
         << "Table 2. Physical shifts\n";
    std::snprintf(row, sizeof row, "%-9s %-14s %10s %10s %9s %10s\n", "case", "device", "dVth mV", "delvto mV",
                  "dI/I %", "mulu0-1 %");
    text << row;
    for (const MappingCase& item : verdict.cases) {
        std::snprintf(row, sizeof row, "%-9s %-14s %10.3f %10.3f %9.3f %10.3f\n",
                      mapping_case_label(item.factor, item.sign).c_str(),
                      drives_nfet(item.factor) ? nfet_name : pfet_name, item.vth_shift * 1e3,
                      item.delvto_applied * 1e3, item.current_shift_share * 1e2, item.mulu0_step * 1e2);
        text << row;
    }

    if (!verdict.failures.empty()) {
        text << "\n" << verdict.failures.size() << " failures:\n";
        for (const std::string& failure : verdict.failures) text << "  " << failure << "\n";
    }
    text << "\nFactor mapping: " << (verdict.pass ? "PASS" : "FAIL") << "\n";
    return text.str();
}

}  // namespace approxeffort
