#pragma once
// Setup and hold of a sequential cell by bisection on the data offset, inside one ngspice session
// per sweep (decks/constraint.sp + decks/constraint.control): per point a reference run (data far
// on the passing side: the reference clock-to-Q), a check that the far failing side fails, then a
// bisection for the pass-fail boundary (the output reaches 90 % of its new level by the end of the
// window) and one for the pushout boundary (also 50 % within 1.1 x the reference clock-to-Q).
// Both stop when the pass and fail offsets are within CharOptions::resolution_s; the reported
// constraint is the passing end. Liberty carries the pushout values. A latch's hold has no output
// transition to push out: see constraint_body.
#include <string>
#include <vector>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct ConstraintTable {
  std::string pin, related_pin;
  std::string timing_type;  // setup_rising, hold_rising (ff); setup_falling, hold_falling (latch)
  bool data_rise = true;    // rise_constraint (data rising) or fall_constraint
  // index_1 = clock (related pin) transition, index_2 = data (constrained pin) transition, s.
  liberty::Table pushout, passfail;
  liberty::Table pushout_width, passfail_width;  // final bracket widths (the resolution reached), s
  liberty::Table ref_clock_to_q;                 // s
  int transients = 0;                            // ngspice transient runs it took
};

enum class Check { Setup, Hold };

// One table: every clock transition x every data transition, one sweep per data transition (the
// sweeps are independent: run them on a pool by calling this per data-transition index).
struct ConstraintJob {
  Check check;
  bool data_rise;
  size_t data_index;  // into CharOptions::constraint_data_s
};
std::vector<ConstraintJob> constraint_jobs(const CharOptions& o);

struct ConstraintColumn {
  ConstraintJob job;
  std::vector<double> pushout, passfail, pushout_width, passfail_width, ref_c2q;  // per clock transition
  int transients = 0;
};

// The sweep of one job (a point per clock transition) on decks/constraint.sp with the control body
// `body_path` rendered with the same variables (tests probe single offsets with their own body).
// Columns: the time layout (altered), pass_ps / fail_ps (the far passing and failing offsets) and
// tbefore (when the old output level is read).
spice::SweepSpec constraint_spec(const cells::CellSpec& c, const ConstraintJob& job, const CharOptions& o,
                                 const std::string& body_path);

// The control body measure_constraint runs: decks/constraint.control, or for the hold of a latch
// decks/constraint_latch_hold.control (a latch's output does not switch at its closing edge: pass-fail
// = the held level survives, and the 10 % criterion bounds what a late data edge adds to its disturbance).
std::string constraint_body(const cells::CellSpec& c, const ConstraintJob& job);

ConstraintColumn measure_constraint(spice::Engine& eng, const cells::CellSpec& c, const ConstraintJob& job,
                                    const CharOptions& o);

// Gathers the columns into tables (one per check x data edge).
std::vector<ConstraintTable> assemble_constraints(const cells::CellSpec& c, const std::vector<ConstraintColumn>& cols,
                                                  const CharOptions& o);

std::string timing_type_of(const cells::CellSpec& c, Check check);

}  // namespace ebcml::chr
