// ============================================================================
// factor_mapping.hpp : product factor mapping against literal alter lines
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "spice/mapping_deck.hpp"

namespace approxeffort {

// ----------------------------------------------------------------------------
// limits, product against reference (driven device) and nominal (other one)
// ----------------------------------------------------------------------------
constexpr double mapping_threshold_limit_volts = 1e-4;
constexpr double mapping_current_share_limit   = 1e-3;

// One factor at one sign. x1 and x3 drive the nfet, x2 and x4 the pfet. The
// shifts are those of the driven device in the product pass against the
// nominal pass; they are printed, not judged.
struct MappingCase {
    int factor = 0;
    int sign = 0;
    double driven_vth_difference = 0.0;   // V, product minus reference
    double driven_current_share = 0.0;    // (product - reference) / reference
    double other_vth_difference = 0.0;    // V, product minus nominal
    double other_current_share = 0.0;
    double vth_shift = 0.0;               // V
    double delvto_applied = 0.0;          // V, read back
    double current_shift_share = 0.0;
    double mulu0_step = 0.0;              // mulu0 - 1, read back
};

struct MappingVerdict {
    bool pass = false;
    std::vector<MappingCase> cases;
    std::vector<std::string> failures;
};

// Throws unless the passes hold exactly one nominal pass and one product and
// one reference pass of each factor and sign.
MappingVerdict judge_factor_mapping(const std::vector<MappingPass>& passes);

// the tables of differences and shifts, the failures and the verdict line
std::string factor_mapping_report(const MappingVerdict& verdict);

// "x1 = +1"
std::string mapping_case_label(int factor, int sign);

}  // namespace approxeffort
