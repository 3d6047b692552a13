#pragma once
// `ebcml check`: the CI sample (issue 7) as one study; its cells, corners, steps and RESULT line are
// described in check.cpp.
#include <string>

#include "study/context.h"

namespace ebcml::study {

struct CheckOptions {
  std::string out_dir;       // "" -> $EBCML_WORK/check
  bool reuse_cache = false;  // use the cache of `g` instead of a fresh empty one
};

// Runs every step, prints its progress and the RESULT line; throws Error after the summary on any
// failure.
void run_check(const GlobalOptions& g, const CheckOptions& o);

}  // namespace ebcml::study
