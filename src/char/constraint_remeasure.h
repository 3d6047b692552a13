#pragma once
// Constraint points off the smooth surface (issue 11 item 2; libcheck's constraint_smooth): a setup or
// hold value farther than the stated accuracy from the table's least-squares quadratic surface
// (liberty/smooth_surface.h) is measured again with half the time step and half the bisection
// resolution. A value that lands within the stated accuracy of the first is reproduced: it stays (the
// finer one is written) and is stated re-measured (ebcml_remeasured). One that does not was numerical:
// the finer value replaces it and the table is judged again (a quarter of the step and resolution,
// then an eighth).
#include <functional>
#include <set>
#include <utility>
#include <vector>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "char/constraint.h"
#include "char/tran_arc.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct ConstraintPoint {
  double pushout = 0, passfail = 0, pushout_width = 0, passfail_width = 0;
};

// One table's check and data edge at any points (ArcPoint::tin_s = clock transition, cl_f = data
// transition, step_scale also scales the bisection resolution), each data transition one session.
std::vector<ConstraintPoint> measure_constraint_points(spice::Engine& eng, const cells::CellSpec& c, Check check,
                                                       bool data_rise, const std::vector<ArcPoint>& points,
                                                       const CharOptions& o);

struct ConstraintRemeasure {
  std::set<std::pair<size_t, size_t>> reproduced;  // (clock index, data index) of the pushout table
  int off_surface = 0;  // points found off the surface (first reading)
  int points = 0;       // bisections re-run
  double worst_change_s = 0;
};

// The table's values at points (step_scale 0.5, 0.25, ...), as measure_constraint_points returns them.
using ConstraintMeasurer = std::function<std::vector<ConstraintPoint>(const std::vector<ArcPoint>&)>;

// Re-measures the pushout table of `t` (what Liberty carries; 2-D, or 1-D with (i, 0) positions); the
// pass-fail table and the bracket widths follow at the same points.
ConstraintRemeasure remeasure_constraints(ConstraintTable& t, const ConstraintMeasurer& measure, double accuracy_s);

}  // namespace ebcml::chr
