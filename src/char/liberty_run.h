#pragma once
// One Liberty library per corner for our cell set (cells/cells.yaml, every cell once, inverters and
// AND2 included): each cell biased by Sizer::library_bias at the corner (netlist sizes, tail bias
// solved for the family's Iss, or for its swing on PMOS loads), characterised by the engine (NLDM arcs, pin capacitance, clock-to-Q, setup /
// hold with both criteria), its pin capacitance set beside the book's eq. (6.13), and the latches'
// and flip-flops' clock-to-Q beside the book's latch extension eq. (6.14) on our own scl_mux2 fit.
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "char/characterize.h"
#include "char/input_cap_model.h"
#include "char/latch_c2q_model.h"
#include "defaults.h"
#include "kit/corner.h"
#include "liberty/model.h"
#include "sizing/sizer.h"
#include "spice/engine.h"

namespace ebcml::chr {

// The grids of one family in SI (what CharOptions holds).
struct FamilyGridSi {
  std::vector<double> transitions_s, loads_f, constraint_s;
};

struct LibertyRunOptions {
  std::vector<std::string> cells;  // empty: every cell of the catalog
  CharOptions char_opt;            // grids, resolution, jobs, corner (set per corner)
  bool c2q_model = true;           // fit scl_mux2_p/r at the corner and compare (eq. 6.14)
  bool step_check = true;          // re-run one latch's constraints at half the time step
  bool keep_going = false;         // a failing cell is left out (and named in the header) instead of failing the run
  // npn13G2 cells switch through R_C = 0.25 kOhm: output time constants of ~10 ps, against ~100 ps
  // for SCL. Their largest time step is capped here (the step check measures what it leaves).
  double bipolar_max_step_s = 4e-12;
  // Families whose grids differ from char_opt's (cell_options applies them).
  std::map<std::string, FamilyGridSi> family_grids;
};

// The index grids of one cell family, ps and fF.
struct FamilyGrid {
  std::vector<double> transitions_ps, loads_ff, constraint_ps;
};

// The index grids of our libraries (their reasons in defaults.h): the SCL grid for every cell, unless
// its family has its own (the npn13G2 CML family: fF inputs, ps edges).
struct LibraryGrids {
  std::vector<double> transitions_ps = defaults::kTransitions_ps;
  std::vector<double> loads_ff = defaults::kLoads_ff;
  std::vector<double> constraint_ps = defaults::kConstraint_ps;  // clock and data transitions
  std::map<std::string, FamilyGrid> family = {
      {"cml", {defaults::kCmlTransitions_ps, defaults::kCmlLoads_ff, defaults::kCmlConstraint_ps}}};
  double constraint_load_ff = defaults::kConstraintLoad_ff;
  double resolution_ps = defaults::kResolution_ps;

  // The CI sample's grids (defaults::kCi*): the same ranges, fewer points.
  static LibraryGrids ci();
};


// The run options of `ebcml liberty` at a corner (every cell, constraints, model and step checks),
// with the current-mode settle times (defaults::kCurrentModeSettle) in place of CharOptions' own.
LibertyRunOptions library_run_options(const kit::Corner& corner, const LibraryGrids& g, int jobs);

// The options one cell runs with: the bipolar step cap applied, and the settle times (which cover
// an output resistance up to kSettleRd_ohm, see cmd_liberty.cpp) scaled up by R_D / kSettleRd_ohm
// when the cell's measured R_D = Vswing / (2 Iss) (eq. 7.15) is larger at this corner (PMOS loads
// at ss: ~3 kOhm).
inline constexpr double kSettleRd_ohm = 2e3;
CharOptions cell_options(const cells::Cell& cell, const sizing::SizedPoint& bias, const LibertyRunOptions& o);

struct CellRun {
  const cells::Cell* cell = nullptr;
  sizing::SizedPoint bias;
  CellResult result;
  std::map<std::string, std::optional<GateArea>> gate;  // per input pin
  double area_um2 = 0;
  double static_power_w = 0;
  double wall_s = 0;
  std::string error;  // the cell failed (keep_going): why, naming the deck
};

struct StepCheck {
  std::string cell;
  double fraction_a = 0, fraction_b = 0;  // constraint_step_fraction of the tables and of the re-run
  double worst_delta_s = 0;               // largest |difference| over both criteria and every check
  int values = 0;
};

struct CornerRun {
  kit::Corner corner;
  CharOptions opt;
  std::map<std::string, FamilyGridSi> family_grids;  // the families that ran on their own grids
  double bipolar_max_step_s = 0;  // the step cap the npn13G2 cells ran with
  double cox_f_per_m2 = 0;
  std::vector<CellRun> cells;
  std::map<std::string, fit::FitResult> fits;  // "scl_mux2_r S->Z", "scl_mux2_r A->Z", ... at this corner
  std::vector<C2qModelTable> c2q;              // CK->Q and D->Q model tables
  std::optional<double> c2q_worst_pct;         // worst |error| of the CK->Q tables
  std::optional<double> dq_worst_pct;          // worst |error| of the D->Q tables
  std::vector<StepCheck> steps;  // one SCL latch and one npn latch
  double resolution_measured_s = 0;  // widest final bisection bracket over every constraint value
  double wall_s = 0;
  int ngspice_runs = 0;
  int step_retries = 0;  // points re-run at 1/sqrt(2) x the step after "timestep too small" (sweep_retry.h)
};

CornerRun run_corner(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat,
                     const LibertyRunOptions& o);

// The capacitance of `pin` in a characterised cell (Error naming the cell when it has no such pin).
double pin_cap(const liberty::Cell& c, const std::string& pin);

}  // namespace ebcml::chr
