#pragma once
// Measured propagation delays of one cell over a grid of (Iss, Vswing, CL), each point re-sized by
// src/sizing for the assigned Av, all points of a window length in one ngspice session (generated
// .control loop, alterparam, one model load). tau is the 50 % differential-crossing delay for a
// step-like input (book §6.2.2), the mean of both edges; for latches and flip-flops it is CK -> Q.
// A point whose output did not settle inside its window is re-run with a 4x longer window, never
// defaulted; a point that still fails is an error naming the deck.
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "kit/corner.h"
#include "sizing/sizer.h"
#include "spice/engine.h"

namespace ebcml::fit {

struct GridPoint {
  double iss_a = 0, vswing_v = 0, cl_f = 0;
};

struct DelayPoint {
  GridPoint at;
  sizing::Region region = sizing::Region::M;
  std::map<std::string, double> params;  // the sized cell
  double w_n_m = 0;                      // pair width (0 for the bipolar latch)
  double iss_meas_a = 0;                 // tail current the sizing measured
  double vswing_meas_v = 0;              // swing the sizing measured
  double tp_rise_s = 0, tp_fall_s = 0;   // output edge after the input's first and second edge
  double tau_s = 0;                      // mean of the two
  double model_tau_s = 0;                // playback: the delay model's element in the same run
};

struct DelayArc {
  std::string input;                 // driven pin (CK for sequential cells)
  std::map<std::string, int> held;   // other inputs
  bool inverting = false;            // output falls when the input rises
};

DelayArc delay_arc(const cells::Cell& c);

// What a delay run may change from the cell's own arc (delay_arc) and testbench.
struct DelayOptions {
  // Another arc than delay_arc(cell): a sequential cell's data input with its clock held
  // (held: {{"CK", 1}}) is measured as a combinational arc (D -> Q of a transparent latch).
  std::optional<DelayArc> arc;
  std::string model_subckt;  // see below
  std::string extra_lines;   // more deck lines after the DUT (e.g. a keep-alive current source)
  // Edits a sized point before it is simulated (e.g. the tail bias of a keep-alive split).
  std::function<void(DelayPoint&)> adjust;
};

// model_subckt: optional file with `.subckt delay_model in_p in_n out_p out_n iss= vsw= cl= wn=`
// (a delay model played back in ngspice): driven by the same input, its delay is measured in the
// same run.
std::vector<DelayPoint> measure_delays(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                                       const std::vector<GridPoint>& grid, double av,
                                       const std::string& model_subckt = "");
std::vector<DelayPoint> measure_delays(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                                       const std::vector<GridPoint>& grid, double av, const DelayOptions& opt);

}  // namespace ebcml::fit
