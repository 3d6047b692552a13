#pragma once
// What a library states about one timing group beyond its tables (issue 11): the points re-measured at
// half the time step and reproduced (char/slew_remeasure.h, char/constraint_remeasure.h) and the
// measured interpolation error at off-grid points (char/arc_error_bound.h). Made per group after its
// tables, written as the group's user attributes (liberty/arc_records.h) and listed in the report.
//
// The work of a group is a set of independent jobs for the pool (a re-measurement per table, the
// off-grid points in sessions of one input transition or one data transition each: the midpoints do
// not depend on the table values), then `finish`, which compares the final tables with the midpoints.
#include <functional>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "cells/cell_spec.h"
#include "char/arc_error_bound.h"
#include "char/char_options.h"
#include "char/constraint.h"
#include "char/slew_remeasure.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct ArcTruth {
  std::string arc;  // "A->Z combinational when ...", "CK->Q rising_edge", "CK->D setup_falling"
  std::set<liberty::TablePoint> remeasured;
  int steps = 0, reproduced_steps = 0, fixed_steps = 0;  // non-monotonic steps in input transition
  int off_surface = 0, reproduced_points = 0;            // constraint points off the smooth surface
  int points = 0;                                         // points re-measured
  double worst_change_s = 0;                              // largest change a re-measurement made
  std::optional<ErrorBoundResult> error;
};

struct TruthWork {
  std::vector<std::function<void()>> jobs;
  std::vector<std::string> names;
  std::function<ArcTruth()> finish;  // after every job has run
};

// A delay arc (its four tables in m on the delay grid; m changes when re-measured, and must outlive the
// work): re-measure its steps (o.remeasure), its error bound (o.error_points).
TruthWork delay_truth(ArcMeasurement& m, const PointMeasurer& f, const CharOptions& o, const std::string& label);

// The setup or hold group `timing_type` (its rise and fall tables in `tables`, changed by the
// re-measurement).
TruthWork constraint_truth(spice::Engine& eng, const cells::CellSpec& c, const std::string& timing_type,
                           std::vector<ConstraintTable>& tables, const CharOptions& o);

// The min_pulse_width group of the clock pin (`tables`: the high pulse with data_rise = true, the low
// pulse with data_rise = false; 1-D over the clock transition).
TruthWork pulse_width_truth(spice::Engine& eng, const cells::CellSpec& c, std::vector<ConstraintTable>& tables,
                            const CharOptions& o);

// The group's attributes from the truth: ebcml_remeasured and the error bound.
void apply_truth(liberty::TimingArc& a, const ArcTruth& t);

}  // namespace ebcml::chr
