// ============================================================================
// stage_mapping.hpp : abc mapping and timing of one corner's library
// ============================================================================
#pragma once

#include <string>

#include "app/workspace.hpp"

namespace approxeffort {

// Maps synth/ to the library and times it, with logs and the report under
// build/work/mapping/CORNER/. Returns true for a pass and for a miss listed in
// signoff/pending; a corner other than tt or slow3s, or a pending list that
// cannot be read, throws.
bool stage_mapping(const Workspace& ws, const std::string& corner, const std::string& liberty);

}  // namespace approxeffort
