#pragma once
// Use case 1 for one cell: plan the (Iss, Vswing, CL) grid over regions L, M and H of the sizing,
// measure every point with ngspice, fit the delay forms on alternate M points, test them on the
// held-out M points and on all of L and H, pick the calculator form that meets the bound, and check
// what the book derives from the fit (eq. 7.3, 7.5, 7.7) by direct ngspice runs.
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "defaults.h"
#include "fit/delay_sweep.h"
#include "fit/scl_delay.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::fit {

inline constexpr double kBoundPct = defaults::kFitBoundPct;  // acceptance: worst held-out error in region M

struct RegionError {
  int n = 0;
  double worst_pct = 0, median_pct = 0;
  std::vector<double> errors_pct;
};

// n, worst |e| and median |e| of a list of relative errors (%).
RegionError summarize_errors(std::vector<double> errors_pct);

struct FormResult {
  Form form;
  bool ok = false;  // fitted (enough samples, full rank)
  std::string error;
  DelayModel model;
  RegionError fit_m, held_m, l, h;  // fit: training residual; held: unseen M points
  RegionError between;              // unseen points between the fitted swings (M and H), loads off the grid
};

// The grid's axes, from defaults.h (kFitSwingStep_V, kFitLoads_ff, kFitMuxTopLoad_ff): Vswing the
// nominal +- 0.1 V and CL up to 120 fF per side (the MUX's to 200 fF).
struct FitAxes {
  std::vector<double> swings, cls;
};
FitAxes fit_axes(const cells::Cell& cell);
// The top of the grid's region H at a swing whose I_HIGH (eq. 7.16) is i_high_a: 30 I_HIGH, at most
// 3 mA. The calculator answers from I_LOW up to it.
double iss_top_a(double i_high_a);

struct DerivedCheck {
  std::string what;        // tau_min (7.3) via Iss_opt_delay (7.10), Iss_opt_PDP (7.5), Iss for target (7.7)
  double iss_a = 0;        // the derived bias
  double model_tau_s = 0;  // what the model (or the target) says at that bias
  double sim_tau_s = 0;    // ngspice
  double err_pct = 0;
};

struct FitResult {
  std::string cell, corner;
  DelayArc arc;  // the measured arc (delay_arc: the cell's default, or a named input such as the MUX's S)
  std::string stem;  // reports: the cell, with "_S" for a non-default arc
  double nominal_vswing_v = 0, av = 0, cl_check_f = 0;
  double cl_eff_f = 0;  // the check load in eq. 7.2's terms (eq. 7.42: d CL / (0.35 Vsw))
  std::vector<double> swings, cls;
  std::vector<std::pair<double, double>> limits;  // per swing: I_LOW, I_HIGH
  std::vector<DelayPoint> points;
  std::vector<bool> training;  // per point
  std::vector<DelayPoint> between;  // unseen points at the swings halfway between the fitted ones
  std::vector<FormResult> forms;
  int calculator = -1;  // index into forms: meets the bound with the least M-and-H error (or the best on M)
  bool meets_bound = false;
  // The calculator's stated error bound: its worst |error| over the unseen points, on the fitted
  // swings (held-out M, all of H) and between them (`between`), in %.
  // It is that worst plus the spread of the worst point's error read at the three delay steps of
  // defaults.h (the playback reads at another step than the fit: its own resolution).
  double bound_pct = 0;
  double unseen_worst_pct = 0;     // the worst |error| at the fit's step
  double step_resolution_pct = 0;  // max - min of the worst point's error at tau/15, /200, /400
  Coeffs derived_from;        // (a, b, c) the derivations use: eq. 7.2 at the nominal swing
  double tau_min_s = 0, iss_opt_pdp_a = 0, iss_opt_delay_a = 0, tau_target_s = 0, iss_target_a = 0;
  double iss_target_calc_a = 0;  // the same target met by the calculator form (its root in Iss)
  std::vector<DerivedCheck> checks;
  double target_err_pct = 0;  // the calculator's root against ngspice at the target, in %
  double wall_s = 0;
};

// The acceptance (issue 4): a form's worst |error| on unseen region-M points within kBoundPct.
bool within_fit_bound(double worst_unseen_m_pct);

// The calculator among fitted forms: of those within the bound on unseen M points, the one with the
// smallest worst error over M and H together (H is where fast cells are biased; a form that only
// interpolates M is a poor calculator there); if none is within it, the best on unseen M, and
// meets_bound says so. index -1: no form was fitted.
struct CalculatorChoice {
  int index = -1;
  bool meets_bound = false;
};
CalculatorChoice choose_calculator(const std::vector<FormResult>& forms);

// arc_input: "" for the cell's default arc, or a named input (delay_arc).
FitResult fit_cell(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                   const std::string& arc_input = "");

// "RESULT cell=... model=... m_worst_pct=... m_n=... l_worst_pct=... h_worst_pct=... target_err_pct=..."
std::string result_line(const FitResult& r);

}  // namespace ebcml::fit
