// ============================================================================
// kit_root.hpp : kit location for tests, from PDK_ROOT only
// ============================================================================
#pragma once

#include <stdexcept>

// A test that needs the kit fails when PDK_ROOT is unset; it never guesses.
inline const char* require_pdk_root(const char* root) {
    if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set; the kit tests need it");
    return root;
}
