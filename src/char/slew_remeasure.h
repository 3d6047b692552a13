#pragma once
// Non-monotonic steps in input transition (issue 11 item 2; libcheck's slew_step): a delay or a
// transition that turns round as the input transition grows is either physical (the input's own kick
// through C_gd at fast ramps, a slow ramp crossing the cell's threshold early) or the time step. Every
// such step of an arc's four tables is measured again at half the time step (its two points and the one
// before, where the previous step starts): a step that is still there with the same signs is
// reproduced and both its points are stated re-measured (ebcml_remeasured, liberty/arc_records.h);
// one that is gone was numerical, and the finer values stay in the table. A table changed by the finer
// values is searched again (a quarter, an eighth, ... down to 1/32 of the step) until no step is left that is not
// reproduced.
#include <functional>
#include <set>
#include <string>
#include <vector>

#include "char/tran_arc.h"
#include "liberty/arc_records.h"

namespace ebcml::chr {

// Measures an arc at points (the grid's own values with a step scale) and returns its edges per point.
using PointMeasurer = std::function<std::vector<PointEdges>(const std::vector<ArcPoint>&, const std::string& name)>;

struct SlewRemeasure {
  std::set<liberty::TablePoint> reproduced;  // both points of every reproduced step
  int steps = 0;            // non-monotonic steps found in the tables as first measured
  int reproduced_steps = 0; // of those (and of any the finer values showed), still there: physical
  int fixed_steps = 0;      // gone at the finer step: numerical, the finer values kept
  int points = 0;           // points re-measured
  double worst_change_s = 0;  // largest |finer - coarser| over the delays and transitions re-measured
};

// The grid of m is index_1 = input transition, index_2 = load. Replaces re-measured points in m.
SlewRemeasure remeasure_slew_steps(ArcMeasurement& m, const PointMeasurer& measure);

}  // namespace ebcml::chr
