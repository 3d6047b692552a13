#pragma once
// `ebcml run DECK.sp`: render a deck template for a corner, run it (or read it from the cache) and
// print its measurements.
#include <string>
#include <vector>

#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct RunDeckOptions {
  std::string deck;
  std::string corner = defaults::kCorner;
  // name=value placeholder values; temp_c/vdd/vcc change the corner (checked as corners.yaml is),
  // any other name must be a placeholder of the template
  std::vector<std::string> sets;
  bool no_cache = false;
};

void run_deck(Context& ctx, const RunDeckOptions& o);

}  // namespace ebcml::study
