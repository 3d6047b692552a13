#pragma once
// Minimum pulse width on the clock pin of a latch or a flip-flop (issue 11 item 6), by bisection on the
// width inside one ngspice session per table (decks/pulse_width.sp + decks/pulse_width.control): the
// narrowest clock pulse that still moves the output to new data and leaves it there, judged with the
// constraints' 10 % criterion (90 % of the new level at the end, and the 50 % crossing no later than the
// reference clock-to-output of a wide pulse plus 10 % of it). The width is taken between the pulse's
// 50 % points; the narrowest pulse considered is the one whose two ramps just meet (full swing, width =
// the full ramp tck/0.6): a pulse that passes there is reported at that width.
//   high pulse: a latch transparent at 1 opens on new data and must keep it when it closes again; a
//               flip-flop's slave must take the master's new value while the clock is high.
//   low pulse:  a flip-flop's master must take new data while the clock is low, the next rising edge
//               then moves the output (its clock-to-output counted from that edge).
// A latch's closed phase has no failure of its own (it holds, whatever it held); its low pulse is not
// measured. The table is 1-D over the clock transition (Liberty timing_type min_pulse_width,
// rise_constraint = high pulse, fall_constraint = low pulse).
#include <vector>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "char/constraint_remeasure.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

// Whether the cell's clock has a low pulse to measure (flip-flops).
bool has_low_pulse(const cells::CellSpec& c);

// The minimum width of the high (or low) pulse at each clock transition (ArcPoint::tin_s; step_scale
// scales the time step and the bisection resolution), pushout and pass-fail both the measured width.
std::vector<ConstraintPoint> measure_pulse_width(spice::Engine& eng, const cells::CellSpec& c, bool high,
                                                 const std::vector<ArcPoint>& points, const CharOptions& o);

}  // namespace ebcml::chr
