#pragma once
// Planted faults (issue 7, use case 5): each fault is planted in one place (a cell netlist, the
// library, or the fitted delay model), only what it touches is characterised again, and it must be
// caught by a value on its named arc lying outside a tolerance that comes from measured
// repeatability, not by a simulator or reader error. The unplanted baseline must pass the same
// comparisons.
//
// Repeatability: the cells are characterised once more at two grid positions R with half the time
// step (faults/spot_check.h) and compared with the library: the worst relative difference of delays
// and transitions, the worst absolute difference of constraints, the latter at least the widest
// final bisection bracket of the library (a constraint is known to one bracket: two runs that find
// the same boundary may still report passing ends one bracket apart). Tolerances are 3x those.
// Every check then compares at another grid position C, so the baseline is not judged on the
// points that set its own tolerance.
#include <string>
#include <vector>

#include "char/liberty_run.h"
#include "defaults.h"
#include "faults/arc_probe.h"
#include "faults/spot_check.h"

namespace ebcml::faults {

enum class Quantity { Delay, Constraint, Direction, FitDelay };

struct FaultRow {
  std::string fault;  // what was planted, "-" for the baseline
  std::string arc;    // the probe that decided
  Quantity quantity = Quantity::Delay;
  double expected = 0;   // what the model under test states (library value, model delay, direction)
  double measured = 0;   // what ngspice gives for the circuit
  double tolerance = 0;  // Delay/FitDelay: relative; Constraint: s; Direction: 0
  double deviation() const;  // in the tolerance's terms
  bool outside() const { return deviation() > tolerance; }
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
  bool baseline_passes() const;
};

// The cells the faults touch (scl_buf_r, scl_inv_r, scl_and2_r, scl_dlatch_r, scl_dlatch_p,
// scl_dff_r; `lo.cells` is replaced by them) get their library from run_corner with `lo`'s grids
// (served from the cache after `ebcml liberty` or `ebcml check`).
FaultReport run_faults(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat,
                       chr::LibertyRunOptions lo, const std::string& work_dir);

std::string quantity_name(Quantity q);
// Table of baseline and fault rows (markdown), and the RESULT fields faults_caught=<k>/<n>.
std::string fault_table(const FaultReport& r);

}  // namespace ebcml::faults
