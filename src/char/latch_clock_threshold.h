#pragma once
// The static clock threshold of a latch transparent at 1 (decks/latch_clock_threshold.sp): the clock's
// differential voltage at which the output, holding the old value against new data, gives way in a
// DC sweep. 0 V is the clock's 50 % point; a threshold below it is why a slow clock edge gives a
// clock-to-Q below zero (the latch switches before the clock reaches its 50 % point).
#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct ClockThreshold {
  double vth_v = 0.0;        // clock differential voltage at the output's zero crossing
  double amplitude_v = 0.0;  // the clock's differential swing runs from -amplitude_v to +amplitude_v
};

// Throws Error naming the deck when the output does not leave its held state within the sweep.
ClockThreshold measure_latch_clock_threshold(spice::Engine& eng, const cells::CellSpec& c, const CharOptions& o);

}  // namespace ebcml::chr
