#pragma once
// What the kit reference measures with, in one place: the shared characterisation options
// (thresholds, settle and time-step rules, constraint criteria and resolution) and the kit engine's
// own choices, each with the reason it has its value.
#include "char/char_options.h"

namespace ebcml::chr {

struct KitOptions {
  CharOptions base;
  // A floating three-state output is read against this resistor to the level its load is held at
  // (before an enable) or drifts to (after a disable).
  double rpull_ohm = 10e3;
  // A disable is complete when the output has left its driven level by this share of VDD.
  double disable_pct = 10.0;
  // The root search of one constraint point gives up after this many transients (an error naming
  // the point, never a value); a converging point takes ~10.
  int max_probes = 60;
  // First bracket step of a search with no neighbour to start from, and of the pass-fail search
  // from the pushout root (ps).
  double cold_step_ps = 20.0;
  double warm_step_min_ps = 2.0;
  double pf_step_ps = 2.0;
};

}  // namespace ebcml::chr
