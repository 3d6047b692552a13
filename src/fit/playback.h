#pragma once
// Playback of the fitted delay model (a model neither OpenSTA nor Yosys reads) in ngspice: the model
// becomes a delay element (decks/delay_model.sp) driven by the same input as the transistor cell in
// the same run, on points the fit never saw (Iss between the grid's, CL values not in the grid, and
// on request swings between the fitted ones). The element's delay at each point is the calculator's
// (delay_calculator.h: the number `ebcml predict` prints); ngspice must reproduce it through the
// element, a mismatch is an error of the playback, not of the model.
#include <string>
#include <vector>

#include "fit/fit_run.h"

namespace ebcml::fit {

struct PlaybackPoint {
  GridPoint at;
  double w_n_m = 0;          // the pair width the point was sized to
  double cell_tau_s = 0;     // the transistor netlist
  double model_tau_s = 0;    // the calculator (calculator_tau_s)
  double element_tau_s = 0;  // the model's element, measured by ngspice
  double err_pct = 0;        // model against cell
};

struct PlaybackResult {
  std::string cell, arc, form;
  double bound_pct = 0;  // the fit's stated bound (FitResult::bound_pct)
  std::vector<PlaybackPoint> points;
  double worst_pct = 0;
};

// The played-back element must carry the calculator's delay to this fraction: ngspice reads it to half
// a 1 ps input step (delay_sweep.cpp; under 0.3 % at the playback's step, defaults::kDelayStepPlayback).
inline constexpr double kElementAgreeRel = 0.005;

// The element's delay at one point against the calculator's: Error naming the deck when they differ
// by more than kElementAgreeRel (an error of the playback, not of the model).
void check_element_delay(const std::string& deck, double element_tau_s, double model_tau_s, double iss_a);

// A cell's playback against the fit's stated bound: its worst |error| over the unseen points within
// bound_pct (FitResult::bound_pct).
bool within_stated_bound(const PlaybackResult& r);

// swings / cls empty: the fitted swings and defaults::kPlaybackLoads_ff (3 and 25 fF); else these (inside the fitted
// axes). Iss at 0.2, 0.45, 0.7 and 0.9 of region M's log span at each swing.
PlaybackResult playback(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell, const FitResult& fit,
                        const std::vector<double>& swings = {}, const std::vector<double>& cls = {});

}  // namespace ebcml::fit
