// ============================================================================
// test_deck_context.hpp : fixed deck context of the deck tests
// ============================================================================
#pragma once

#include "spice/arc_deck.hpp"

// Paths and provenance that no deck test reads from the machine.
inline approxeffort::DeckContext test_deck_context() {
    approxeffort::DeckContext deck;
    deck.models_lib = "models/combined.lib.spice";
    deck.section = "tt";
    deck.netlist = "cells/cells.spice";
    deck.ngspice = "ngspice-45";
    deck.kit_digest = "0123abcd";
    return deck;
}
