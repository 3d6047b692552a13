#pragma once
// Playback of the fitted delay model (a model neither OpenSTA nor Yosys reads) in ngspice: the model
// becomes a delay element (decks/delay_model.sp) driven by the same input as the transistor cell in
// the same run, on points the fit never saw (Iss between the grid's, CL values not in the grid).
#include <string>
#include <vector>

#include "fit/fit_run.h"

namespace ebcml::fit {

struct PlaybackPoint {
  GridPoint at;
  double w_n_m = 0;        // the pair width the point was sized to
  double cell_tau_s = 0;   // the transistor netlist
  double model_tau_s = 0;  // the model's element, measured by ngspice
  double err_pct = 0;
};

struct PlaybackResult {
  std::string cell, form;
  std::vector<PlaybackPoint> points;
  double worst_pct = 0;
};

PlaybackResult playback(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell, const FitResult& fit);

}  // namespace ebcml::fit
