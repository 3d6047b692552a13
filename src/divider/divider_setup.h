#pragma once
// What the divider's decks share: the corner, the latch netlist, its bias (Sizer::library_bias at
// the corner, the vbn the Liberty was characterised with) and the logic levels: D/Q pairs at the
// cell's own upper levels at this corner (its measured swing), the clock at the lower (CK) levels,
// both from chr::pin_levels as in the Liberty; the clock's 20-80 % transition; the time step.
#include <string>

#include "cells/catalog.h"
#include "deck/render.h"
#include "defaults.h"
#include "divider/divider_netlist.h"
#include "kit/corner.h"
#include "sizing/sizer.h"
#include "sta/timing_spec.h"

namespace ebcml::divider {

struct DividerSetup {
  kit::Corner corner;
  const cells::Cell* cell = nullptr;
  sizing::SizedPoint bias;
  // Clock transition, 20-80 %: the value OpenSTA gets (spec/timing.yaml, sdc: divider).
  double tck_s = sta::project_timing_spec().divider.clock_transition_s;
  double max_step_s = 2e-12;  // largest ngspice time step
  double pushout = 0.10;      // the 10 % criterion of the Liberty's constraints
  double resolution_s = defaults::kResolution_ps * 1e-12;
};

// models, vdd, netlist, subckt, vbn, d_lo/d_hi, ck_lo/ck_hi, tck.
deck::Vars setup_vars(const DividerSetup& s);

}  // namespace ebcml::divider
