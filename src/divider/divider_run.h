#pragma once
// One divider comparison (a corner, a latch variant): Liberty, hand-off setups, OpenSTA, ngspice.
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "divider/divider_library.h"
#include "divider/divider_netlist.h"
#include "divider/handoff.h"
#include "divider/spice_divider.h"
#include "divider/sta_divider.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::divider {

struct DividerOptions {
  std::string lib_dir;   // `ebcml liberty` output, or "" to characterise the latch here
  std::string work_dir;  // libraries, Verilog, SPEF, OpenSTA log
  // The SDC (clock transition, output load, how the period is found), the derates and the wires of
  // q1..q4 at every corner: this spec, or spec/timing.yaml when null (loaded on first use).
  const sta::TimingSpec* spec = nullptr;
  const sta::TimingSpec& timing() const { return spec ? *spec : sta::project_timing_spec(); }
  FmaxCheck check;
  int jobs = 1;
};

struct DividerRun {
  std::string corner, variant, cell;
  DividerLibs libs;
  std::vector<Wire> wires;  // q1 .. q4 as both tools had them (spec/timing.yaml at this corner)
  std::vector<HandoffSetup> handoff;
  StaResult sta;
  StaResult sta_engine;  // with the engine's library (transparent-latch D capacitance), when replaced
  FmaxResult spice;
  PathResult spice_path;
  double spice_power_w = 0;  // average supply power in ngspice at the path report's period
  double path_err_pct = 0;
  // fmax from the Liberty alone: OpenSTA's own latch checks (time borrowing) and the clock pins'
  // min_pulse_width (the latch's two-phase phase width, char/latch_chain.h); nothing injected.
  double fmax_err_pct = 0;
  double fmax_borrow_err_pct = 0;   // the same without the min_pulse_width check
  // Cross-checks: the hand-off reading (opening-edge setup measured in ngspice, injected in Tcl) and
  // its margin alone.
  double fmax_handoff_err_pct = 0, fmax_margin_err_pct = 0;
  double power_err_pct = 0;           // report_power total against ngspice's average supply power
  double path_engine_err_pct = 0, fmax_engine_err_pct = 0;  // with sta_engine
  double wall_s = 0;
  int ngspice_runs = 0;
  std::string error;  // this corner/variant failed (the rest still runs): why, naming the deck

  double fmax_sta_hz() const { return 1.0 / sta.tmin_borrow_pw_s; }
  std::string result_line() const;
};

// report_power against the average supply power of the same netlist in ngspice, % (any design).
double power_error_pct(double sta_total_w, double spice_avg_w);

DividerRun run_divider(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat,
                       const std::string& variant, const DividerOptions& o);

}  // namespace ebcml::divider
