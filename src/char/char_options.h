#pragma once
// What a characterisation run is asked for: the index grids, the thresholds, the constraint
// criteria and the resolution of the bisection, and the corner.
#include <string>
#include <vector>

#include "defaults.h"
#include "kit/corner.h"

namespace ebcml::chr {

struct CharOptions {
  kit::Corner corner;  // its deck variables: kit::corner_vars
  // NLDM grid of delay arcs: index_1 = 20-80 % input transition, index_2 = load on each output side.
  std::vector<double> transitions_s;
  std::vector<double> loads_f;
  // Constraint grid: data (constrained pin) x clock (related pin) 20-80 % transitions, and the load
  // on every output while constraints are searched.
  std::vector<double> constraint_data_s;
  std::vector<double> constraint_clock_s;
  double constraint_load_f = 1e-15;
  bool constraints = true;
  // Slew thresholds (fractions of the measured output swing); delays are at the differential zero.
  double slew_lower = 0.2, slew_upper = 0.8;
  // Bisection: stop when the pass and fail ends are this close; pushout criterion: clock-to-Q may
  // grow by this fraction over its value with the data far from the edge.
  double resolution_s = defaults::kResolution_ps * 1e-12;
  double pushout = 0.10;
  // Time layout: an output must settle within settle_s + settle_ohm * C after its input ramp ends
  // (checked: a point whose output still moves is an error, not a number).
  // These are the CMOS values (kit cells); chr::library_run_options sets the current-mode ones.
  double settle_s = defaults::kCmosSettle.settle_s;
  double settle_ohm = defaults::kCmosSettle.settle_ohm;
  // Sequential decks wait settle_s + seq_settle_ohm * C after each event before the next one (the
  // clock-to-Q runs check that the output has settled, before the edge and at the end).
  double seq_settle_ohm = defaults::kCmosSettle.seq_settle_ohm;
  // Time step bounds (see max_step in tran_arc.h); measured: see the kitref report.
  double step_ohm = 2e3;
  double min_step_s = 1e-12, max_step_s = 20e-12;
  // Setup/hold runs: largest step = this fraction of the faster of the clock and data transitions
  // (within [min_step_s, max_step_s]). The ramps' corners are breakpoints. On sg13g2_dfrbp_1 at
  // 18.6 ps clock and data, a quarter (4.65 ps) found the same boundaries to 0.01 ps as 1 ps
  // steps (4.5x faster); a half (9.3 ps) moved the pushout boundary by 0.3 ps (< the resolution),
  // a whole (18.6 ps) by 1.1 ps.
  double constraint_step_fraction = 0.5;
  // The largest step of those runs (our cells: defaults::kConstraintMaxStep_ps; the kit reference
  // keeps max_step_s, its own measured choice).
  double constraint_max_step_s = 20e-12;
  // Library truth (issue 11; chr::library_run_options turns them on, the kit reference leaves them off):
  // re-measure at half the time step every point of a non-monotonic step in input transition and every
  // constraint point off the smooth surface (char/slew_remeasure.h, char/constraint_remeasure.h), and
  // measure each arc's interpolation error at this many off-grid points per table (-1: every midpoint,
  // 0: none; char/arc_error_bound.h).
  bool remeasure = false;
  int error_points = 0;
  // leakage_power per input state (char/leakage_states.h) and min_pulse_width on the clock pins of
  // latches and flip-flops (char/pulse_width.h).
  bool leakage_states = false;
  bool pulse_width = false;
  // The stated accuracy of constraint values (the header's "+-A ps"); a re-measured constraint
  // reproduces when it lands within it.
  double constraint_accuracy_s = defaults::kConstraintAccuracy_ps * 1e-12;
  int jobs = 1;
};

}  // namespace ebcml::chr
