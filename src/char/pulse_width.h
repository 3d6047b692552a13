#pragma once
// Minimum pulse width on the clock pin of a latch or a flip-flop (issue 11 item 6), by bisection on the
// width inside one ngspice session per table (decks/pulse_width.sp + decks/pulse_width.control): the
// narrowest clock pulse that still moves the output to new data and leaves it there, judged with the
// constraints' 10 % criterion (90 % of the new level at the end, and the 50 % crossing no later than the
// reference clock-to-output of a wide pulse plus 10 % of it). The width is taken between the pulse's
// 50 % points; the narrowest pulse considered is the one whose two ramps just meet (full swing, width =
// the full ramp tck/0.6): a pulse that passes there is reported at that width.
//   high pulse of a flip-flop: its slave must take the master's new value while the clock is high.
//   low pulse of a flip-flop:  its master must take new data while the clock is low, the next rising
//               edge then moves the output (its clock-to-output counted from that edge).
//   high pulse of a latch: the phase width of a two-phase chain of the latch itself (char/latch_chain.h,
//               decks/pulse_width_chain.*): kLatchChainStages like latches on complementary phases, each
//               loaded by the next one's data pin; the narrowest half period at which every stage's
//               clock-to-output stays within the 10 % criterion of its own at a wide phase and the data
//               gets through. A latch opening as its driver closes takes its data from an output that is
//               still moving, so each stage's clock-to-output grows with the one before; the chain settles
//               on a steady margin for a wide enough phase and runs away below it. A single latch with its
//               data long settled needs a shorter pulse (tt scl_dlatch_p: 138.7 against 201.2 ps), which no
//               latch in a two-phase design gets; with a ramp on its data instead of a like latch the
//               clock-to-output grows only 8.5 % even for data crossing at the opening edge (same cell,
//               30 fF, a 228 ps ramp): the pushout comes from the driver's own late output. Where the
//               chain has no phase to search, the single latch's pulse (as a flip-flop's, its data
//               long settled) is written: the clock's edges so slow that the chain races (a stage
//               passes its data while both phases are partly open: cml_latch_r at tt, 300 ps), or
//               10 % of the latch's clock-to-output below the stated constraint accuracy, so that the
//               criterion drowns in the measurement (the npn13G2 latches, a few ps: the chain gave
//               45.2 ps at 3 ps and 578 ps at 65 ps, 17 ps apart at half the step).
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
