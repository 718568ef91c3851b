// ============================================================================
// stage_mapping.hpp : abc mapping and timing of one corner's library
// ============================================================================
#pragma once

#include <string>

#include "app/workspace.hpp"

namespace approxeffort {

// Maps synth/ to the library and times it, with logs and the report under
// build/work/mapping/LABEL/. Returns true for a pass and for a miss listed in
// signoff/pending; a corner other than tt or slow3s, or a pending list that
// cannot be read, throws. Two libraries of one corner take two labels.
bool stage_mapping(const Workspace& ws, const std::string& corner, const std::string& liberty,
                   const std::string& label);

}  // namespace approxeffort
