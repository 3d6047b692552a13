#pragma once
// What the kit reference measures with, in one place: the shared characterisation options
// (thresholds, settle and time-step rules, constraint criteria and resolution) and the kit engine's
// own choices, each with the reason it has its value.
#include "char/char_options.h"
#include "defaults.h"

namespace ebcml::chr {

struct KitOptions {
  CharOptions base;
  // A three-state disable is measured with the output held at the other rail through this
  // resistance (the driver then carries its full current) until the driver's current has fallen
  // to disable_pct of what it was: a disabled output carries no current whatever the load. Inferred
  // from the kit's own tables, which do not depend on the load: on sg13g2_ebufn_2 at tt this gives
  // 38.7/101.8/224.7 ps (0->Z) and 24.6/30.3/103 ps (1->Z) at 18.6/329/2507 ps input transitions
  // against the kit's 46.1/109.7/236.9 and 27.6/31.9/95.6 ps; a 10 kOhm pull with a 10 %-of-VDD
  // voltage criterion gives 35/154 and 18.7/-802 ps (the output moves while a slow enable still
  // turns the driver off).
  double rpull_ohm = 10.0;
  double disable_pct = 10.0;
  // The root search of one constraint point gives up after this many transients (an error naming
  // the point, never a value); a converging point takes ~10. The bound of every bisection deck, which
  // decks/kit_check_point.control reads as {{max_probes}} (deck/render.h).
  static constexpr int max_probes = defaults::kMaxBisectionTransients;
  // First bracket step of a search with no neighbour to start from (the deck rounds a first step up
  // to the resolution x 2^k: 20 becomes 31.97), the smallest first step from a neighbour's guess,
  // and the first step of the pass-fail search when no neighbour gives the distance between the
  // two roots (ps).
  double cold_step_ps = 20.0;
  double warm_step_min_ps = 2.0;
  double pf_step_ps = 2.0;
  // Keep only the first max_grid entries of every index (0: the whole grid): for tests that must
  // stay short; the comparison then takes the same corner of the kit's table.
  int max_grid = 0;
};

}  // namespace ebcml::chr
