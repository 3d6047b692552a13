#pragma once
// What a planted-fault run reports (fault_run.h): per fault and for the unplanted baseline, the
// value the model under test states, the value ngspice gives and the tolerance, and the table of
// them with its verdicts.
#include <string>
#include <vector>

#include "defaults.h"
#include "faults/arc_probe.h"
#include "faults/spot_check.h"

namespace ebcml::faults {

// Tolerance = this x the worst difference measured at the repeatability position.
inline constexpr double kTolFactor = 3.0;

enum class Quantity { Delay, Constraint, Direction, FitDelay };

struct FaultRow {
  std::string fault;  // what was planted, "-" for the baseline
  std::string arc;    // the probe that decided
  Quantity quantity = Quantity::Delay;
  double expected = 0;   // what the model under test states (library value, model delay, direction)
  double measured = 0;   // what ngspice gives for the circuit
  double tolerance = 0;  // Delay/FitDelay: relative; Constraint: s; Direction: 0
  double deviation() const;  // in the tolerance's terms
  bool outside() const;      // deviation past the tolerance: a fault caught, a baseline that fails
};

struct FaultReport {
  std::string corner;
  std::vector<GridPos> rep_at;
  GridPos check_at;
  double rep_delay_rel = 0, rep_constraint_s = 0;  // worst differences at R
  double bracket_s = 0;                            // widest final bisection bracket of the library
  int rep_delay_n = 0, rep_constraint_n = 0;
  double tol_delay_rel = 0, tol_constraint_s = 0;
  double fit_bound_rel = defaults::kFitBoundPct / 100;  // the fit's acceptance (issue 4), held by the unplanted playback
  std::vector<FaultRow> baseline;  // one per fault: its arcs, unplanted
  std::vector<FaultRow> faults;
  double wall_s = 0;

  int caught() const;
  int missed() const { return static_cast<int>(faults.size()) - caught(); }
  // Every baseline row inside its tolerance, and at least one row.
  bool baseline_passes() const;
};

std::string quantity_name(Quantity q);
// Table of baseline and fault rows (markdown), and the RESULT fields faults_caught=<k>/<n>.
std::string fault_table(const FaultReport& r);

}  // namespace ebcml::faults
