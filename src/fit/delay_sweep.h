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
  std::string output;                // the measured pin (Z, Q); delay_arc fills it
};

// The arc a fit measures. `arc` is an input pin ("S") or "S->Z"; empty: the cell's default arc (the
// data input A with the other inputs steady; CK for sequential cells). A named input: that input
// switching with the others held so that the output follows it, e.g. the MUX's select S (the
// lower-level pair, book §6.4.1, eq. 6.11) with A = 0, B = 1, or a latch's D with its clock held
// transparent. Throws naming the netlist when the cell has no such arc.
DelayArc delay_arc(const cells::Cell& c, const std::string& arc = "");
std::string arc_name(const DelayArc& a);  // "S->Z"

// A delay model played back in ngspice: `subckt` is a file with `.subckt delay_model in_p in_n
// out_p out_n td=` (an ideal delay element), `td_s` gives each sized point its delay. Driven by the
// same input as the cell, the element's delay is measured in the same run.
struct PlaybackModel {
  std::string subckt;
  std::function<double(const DelayPoint&)> td_s;
};

// What a delay run may change from the cell's own arc (delay_arc) and testbench.
struct DelayOptions {
  // Another arc than delay_arc(cell): a sequential cell's data input with its clock held
  // (held: {{"CK", 1}}) is measured as a combinational arc (D -> Q of a transparent latch).
  std::optional<DelayArc> arc;
  const PlaybackModel* model = nullptr;  // a delay model played back beside the cell
  std::string extra_lines;   // more deck lines after the DUT (e.g. a keep-alive current source)
  // Edits a sized point before it is simulated (e.g. the tail bias of a keep-alive split).
  std::function<void(DelayPoint&)> adjust;
  double kstep = 0;  // transient step = delay / kstep; 0: defaults.h's for the fit or the playback
};

std::vector<DelayPoint> measure_delays(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                                       const std::vector<GridPoint>& grid, double av, const DelayOptions& opt = {});

}  // namespace ebcml::fit
