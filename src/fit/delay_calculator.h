#pragma once
// The fitted delay model as a calculator a user can query (`ebcml predict`) and the one evaluation
// `ebcml playback` plays back in ngspice: the calculator form of a fit (fit_run.h), continuous in
// Vswing (per-swing forms interpolate between the fitted swings, scl_delay.h), at a point sized as
// the fit's sweeps size theirs (book §7.3), with the fit's stated error bound (its worst unseen
// error on and between the fitted swings). Only inside the fitted ranges: Vswing and CL within the
// grid's axes (fit_axes), Iss within the grid's regions M and H at that swing (I_LOW eq. 7.21 up to
// iss_top_a; region L, where the pair is at minimum width, is extrapolation). SCL cells only: the
// npn13G2 latch has its own calculator (fit/cml_latch_fit.h).
#include <string>

#include "cells/catalog.h"
#include "fit/fit_run.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::fit {

struct Prediction {
  GridPoint at;
  double w_n_m = 0;                      // pair width the point sizes to
  double iss_low_a = 0, iss_high_a = 0;  // the Iss range answered at this swing
  double tau_s = 0;
  double bound_pct = 0;                  // FitResult::bound_pct
};

// The one evaluation: the calculator form of `fit` at a sized point.
double calculator_tau_s(const FitResult& fit, const GridPoint& at, double w_n_m);

// Vswing and CL against the grid's axes (and an SCL cell), before anything is run. Throws one line
// naming the netlist and the range.
void check_fitted_axes(const cells::Cell& cell, const GridPoint& at);

// Iss against the range the calculator answers at a swing whose limits are i_low_a (I_LOW, eq. 7.21)
// and i_high_a (I_HIGH, eq. 7.16): regions M and H, I_LOW .. iss_top_a(I_HIGH). Throws one line
// naming the netlist and the range.
void check_fitted_iss(const cells::Cell& cell, double iss_a, double vswing_v, double i_low_a, double i_high_a);

// Checks the ranges, sizes the point and evaluates it.
Prediction predict(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell, const FitResult& fit,
                   const GridPoint& at);

// The same at a given pair width instead of the one the point sizes to: a fixed design (a library
// cell's netlist, sized once at the nominal corner) read at another corner.
Prediction predict_for_width(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                             const FitResult& fit, const GridPoint& at, double w_n_m);

}  // namespace ebcml::fit
