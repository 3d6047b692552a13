#pragma once
// One design at one corner, end to end: the mapped netlist (synthesised once, shared by the corners),
// its wires, OpenSTA from the library alone, the RTL reference, and ngspice on the same netlist: the
// registers' reference CK->Q at a relaxed period, the function at 1.1 x OpenSTA's minimum period
// (path, power and capture windows measured in the same run), then fmax by bisection. The comparisons of the issue: path_err_pct, fmax_err_pct, power_err_pct.
// Dynamic power (issue 21): the check run's supply power less the static power of the states it
// visits (the same deck at a slowed clock), against OpenSTA's internal + switching power at the check
// period with the activities the check run had: dynamic_power_err_pct.
#include <optional>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "defaults.h"
#include "design/capture_check.h"
#include "design/design_library.h"
#include "design/fmax.h"
#include "design/function_check.h"
#include "design/netlist.h"
#include "design/rtl_sim.h"
#include "design/spice_design.h"
#include "design/sta_design.h"
#include "design/wires.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::design {

struct DesignOptions {
  std::string clock = "clk";
  // The SDC (clock and input transitions, input delay, output load, how the period is found), the
  // derates and the wires of every corner: this spec, or spec/timing.yaml when null (loaded on first
  // use, so that setting up the options never reads the kit).
  const sta::TimingSpec* spec = nullptr;
  const sta::TimingSpec& timing() const { return spec ? *spec : sta::project_timing_spec(); }
  // Largest ngspice step. Measured on div4 at tt (one 16-cycle run): 5 ps against 2 ps moved the
  // path by 0.13 ps (0.06 %) and the power by 0.01 % at 1.6x less CPU; 10 ps moved the path 0.5 ps.
  double max_step_s = 5e-12;
  // The function check runs at the spec's report_period_factor x OpenSTA's minimum period.
  double fmax_rel_res = 0.01;
  std::vector<double> t_lo_factors{0.8, 0.5};  // the bisection's failing guesses, x OpenSTA's minimum period
  double t_hi_factor = 2.0;   // the relaxed period of the reference CK->Q, and the passing guess when 1.1 x fails
  bool fmax = true;
  // The static run holds every state of the check run as the Liberty's leakage_power holds a cell's
  // input state (char/leakage_states.cpp): two settle times of our library (defaults::kCurrentModeSettle,
  // at its first load index, 0 fF) after the last edge, the supply power averaged over the last quarter
  // of that. The same hold matters: the supply settles slowly after an edge (measured on counter4_en at
  // tt with a 40 ns clock: 0.3 ns after a falling clock edge 37 uW above its level 8.5 ns after, 2 ns
  // after still 2.4 uW above and falling), so a longer hold would call less of the design's power static
  // than the Liberty's leakage does. The half period is this hold, or the check period where that is
  // longer (a path then still settles within it).
  double static_hold_s = 2 * defaults::kCurrentModeSettle.settle_s;
};

// What the corners share: the netlist after the level pass, the RTL reference and its stimulus.
struct DesignInput {
  std::string rtl;
  Netlist netlist;
  int shifters = 0;
  Stimulus stim;
  // A design without data inputs: the cycles its outputs' whole sequence takes before it repeats
  // (design/output_period.h); the run covers all it does only when stim.cycles reaches it.
  std::optional<int> sequence_cycles;
  Expected expected;
  std::string mapped_v;  // Yosys' own output
};

struct DesignRun {
  std::string top, corner, lib;
  int cells = 0, shifters = 0;
  std::map<std::string, int> counts;
  std::string verilog, spef;
  WireModel wires;           // this corner's (spec/timing.yaml)
  std::vector<NetWire> net_wires;
  StaDesign sta;
  SpiceRun check_run;        // at the spec's report_period_factor x tmin
  FunctionCheck function;
  CaptureCheck capture;      // at the check period, against the reference CK->Q at t_ref_s
  double t_ref_s = 0;
  std::optional<FmaxSearch> fmax;
  double spice_path_s = 0;   // the endpoint's latest settling over the cycles it moved in
  bool spice_path_rise = true;  // the direction of that last crossing
  int path_cycle = -1, path_occurrences = 0;
  double path_err_pct = 0, fmax_err_pct = 0, power_err_pct = 0;
  // report_power's leakage alone (the Liberty's cell_leakage_power = Vsup x tail currents) against
  // ngspice: an SCL gate draws its tail current whatever it does, so its supply power is static; the
  // switching term OpenSTA adds (C V^2 f of each net) has no counterpart in a current-steering cell.
  double leakage_err_pct = 0;
  // Dynamic power: ngspice's check-run supply power less the static power of the states it visits
  // (static_run), against OpenSTA's internal + switching power (sta_power: report_power at the check
  // period with the check run's activities, tcl/design_power.tcl). Signed, relative to ngspice's.
  StaticRun static_run;
  StaPower sta_power;
  double spice_static_w = 0, spice_dynamic_w = 0;
  double dynamic_power_err_pct = 0;
  double static_err_pct = 0;  // sta_power's leakage (the states' duties of the run) against spice_static_w
  bool power_measured = false;  // static_run and sta_power ran
  bool path_measured = false;
  double vswing_v = 0;
  double wall_s = 0;
  std::string error;  // this corner failed (the others still run): why

  std::string result_line() const;
};

// What a run does before ngspice: the level gate, the corner's wires, the Verilog and SPEF written, and
// OpenSTA (its SDC written beside its log). run_design starts with it; the timing spec's test calls it.
DesignRun time_design(const kit::Corner& corner, const cells::Catalog& cat, const DesignInput& in, const std::string& lib,
                      const DesignOptions& o, const std::string& work_dir);

// The ngspice setup of a run: the stimulus and loads of the spec's SDC, the wires of `sn`, the biases.
DesignSpiceSetup spice_setup(const kit::Corner& corner, const cells::Catalog& cat, const DesignInput& in,
                             const SpiceNetlist& sn, const std::map<std::string, CellBias>& biases,
                             const DesignOptions& o);

// The activities of a check run as OpenSTA's pins: the driver of every net but the clock's (an
// instance output or a data input port), edges per cycle over `cycles` cycles and the duty (ngspice's
// at the net's driver). Error naming `where` for a net without a measured activity.
std::vector<PinActivity> pin_activities(const std::vector<NetWire>& wires, const std::map<std::string, NetActivity>& nets,
                                        int cycles, const std::string& clock, const std::string& where);

// The signed error of OpenSTA's dynamic power against ngspice's, % of ngspice's magnitude (it is a
// difference of two supply powers and may come out negative).
double dynamic_err_pct(double sta_w, double spice_w);

DesignRun run_design(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat, const DesignInput& in,
                     const std::string& lib, const DesignOptions& o, const std::string& work_dir);

}  // namespace ebcml::design
