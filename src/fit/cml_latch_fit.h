#pragma once
// `ebcml fit` for the npn13G2 CML latches (cml_latch_r, cml_latch_p): the book's bipolar delay
// models (fit/cml_delay.h: simple eq. 4.18/4.20 with 4.24, accurate eq. 4.22/4.8 with 4.25 and the
// functional 4.9), the open-circuit time-constant peer of Kakani-Dai-Jaeger (fit/octc_delay.h) and
// the MOS form eq. (7.2) the project fitted before, all on the same measured points:
//   Iss 10 % ... 100 % of the peak-f_T current of npn13G2 (sizing/npn_ft.h, the paper's bias
//   range), nine log-spaced values; Vswing 0.4, 0.5, 0.6 V; CL 0, 20, 50, 100 fF;
//   CK -> Q (clock edge, D steady) and D -> Q (CK held high, the latch transparent).
// The fitted forms train on alternate Iss values (the first, third, ..., ninth: both ends of the
// range, so no unseen point is an extrapolation) and are judged on the others.
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "fit/cml_delay.h"
#include "fit/delay_sweep.h"
#include "fit/fit_run.h"
#include "fit/scl_delay.h"
#include "kit/corner.h"
#include "kit/npn_params.h"
#include "spice/engine.h"

namespace ebcml::fit {

// The grid (defaults in one place).
inline constexpr int kCmlIssPoints = 9;
inline constexpr double kCmlIssLoFrac = 0.1, kCmlIssHiFrac = 1.0;  // of the peak-f_T current
inline const std::vector<double> kCmlSwingsV = {0.4, 0.5, 0.6};
inline const std::vector<double> kCmlLoadsF = {0.0, 20e-15, 50e-15, 100e-15};

struct CmlModelResult {
  std::string name;       // "book (4.22)+(4.25)", "OCTC +-150 mV", "eq7.2-per-swing", ...
  bool fitted = false;    // trained on the training points
  bool available = true;  // false where the model has no form for the arc (OCTC D -> Q)
  std::string note;       // why not available, or the coefficients
  RegionError train, unseen;
  std::vector<double> err_pct;  // per point (NaN where not available)
};

struct CmlArcFit {
  CmlArc arc = CmlArc::ck_q;
  std::vector<DelayPoint> points;
  std::vector<bool> training;
  CmlAccurate accurate;
  std::vector<CmlModelResult> models;  // [0] is the calculator (the accurate book model)
  const CmlModelResult* find(const std::string& prefix) const;
};

struct CmlFitResult {
  std::string cell, corner;
  kit::NpnParams q;
  double peak_ic_a = 0, peak_ft_hz = 0;
  std::vector<double> iss, swings, cls;
  CmlArcFit ckq, dq;
  bool meets_bound = false;  // accurate model, both arcs, unseen worst <= kBoundPct
  double wall_s = 0;
};

CmlFitResult fit_cml_latch(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell);

// The point of a measured delay in the models' terms (the PMOS load's total width from the sizes).
CmlPoint cml_point(const DelayPoint& p);
CmlCell cml_cell(const kit::NpnParams& q, const kit::Corner& corner);

// "RESULT cell=... model=... m_worst_pct=... m_median_pct=... m_n=... ckq_worst_pct=... dq_worst_pct=...
//  eq72_worst_pct=... octc_worst_pct=... simple_worst_pct=..."
std::string cml_result_line(const CmlFitResult& r);

}  // namespace ebcml::fit
