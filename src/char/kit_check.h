#pragma once
// A constraint table of a planned kit check (setup/hold, recovery/removal, non_seq, min_pulse_width)
// as ONE ngspice session (decks/kit_seq.sp + decks/kit_check_point.control per point): for every
// point of the kit's grid, a root search on the offset (or pulse width) with both criteria, pushout
// (Liberty carries it) and pass-fail, each to a bracket no wider than the resolution. The points run
// in an order where each starts from its neighbours' roots (linear extrapolation along the grid), so
// a point costs a few transients instead of a bisection from the far ends; the reference run (levels
// and reference delay) is shared by the points with the same trigger transition.
#include <vector>

#include "cells/cell_spec.h"
#include "char/kit_logic.h"
#include "char/kit_options.h"
#include "char/kit_scenario.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct KitCheckTable {
  // Our orientation: index_1 = related-pin transition, index_2 = constrained-pin transition; a
  // pulse table has index_1 = its transition and one row.
  liberty::Table pushout, passfail;
  liberty::Table pushout_width, passfail_width;  // final bracket widths, s
  liberty::Table transients_per_point;           // in the walk order's reference-run share included
  int transients = 0, points = 0;
  int limited = 0;  // pulse points where even the narrowest whole pulse (width = its ramp) passes
};

// `related_s` x `constrained_s`: the kit table's own grid (a pulse uses constrained_s only); load cl.
KitCheckTable measure_kit_check(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const KitCheckPlan& p,
                                const std::vector<double>& related_s, const std::vector<double>& constrained_s,
                                double cl, const KitOptions& ko);

}  // namespace ebcml::chr
