#pragma once
// The cache key of a rendered deck: the deck text, the staged .spiceinit, the timepoint bound the
// runner adds (spice/tran_bound.h), every file the deck loads (.lib/.include, followed recursively
// through the kit's model files, and the OSDI models the .spiceinit loads) and `ngspice --version`.
// A change to any of them is a different key.
#include <string>

#include "kit/kit.h"

namespace ebcml::deck {

// Bumped whenever the reading of ngspice output (measurements, failure classes) changes, so that
// cached results of the older reading are not served.
inline constexpr const char* kEngineVersion = "7";

std::string deck_hash(const kit::Kit& kit, const std::string& deck_text, const std::string& deck_dir = "");

// The text with the project's folder written @PROJECT@ and the kit's @KIT@: a key must not depend on
// where the checkout or the kit lies, so two clones (a worktree and CI, the hosts of a planned run)
// share entries. Applied to the deck, to every loaded file's text and to its path.
std::string portable(std::string text, const kit::Kit& kit);

// Hex digest of arbitrary text (xxh3-128).
std::string text_hash(const std::string& text);

// `ngspice --version` once per process.
const std::string& ngspice_version();

}  // namespace ebcml::deck
