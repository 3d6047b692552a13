#pragma once
// One transistor-level run of a design at one clock period (decks/design.sp with
// design_sample.control, design_c2q.control, design_path.control and design_power.control), through the engine (cached by
// deck hash): the outputs sampled just before every capturing edge, every register's CK->Q in every
// cycle it toggles (design_c2q.control), the worst setup path OpenSTA
// named measured in every cycle where its endpoint moves, and the average supply power over the checked cycles.
// The check run (the one with a path probe) also counts every net's edges and its time high
// (design_activity.control): the activities OpenSTA's report_power is given. The static run
// (design_static.control) is the same deck with the clock slowed until every state settles: the
// supply power of the states the check run visits, without their edges.
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "design/capture_check.h"
#include "design/spice_netlist.h"
#include "design/stimulus.h"
#include "kit/corner.h"
#include "deck/render.h"
#include "spice/engine.h"

namespace ebcml::design {

struct DesignSpiceSetup {
  kit::Corner corner;
  const Netlist* netlist = nullptr;
  const SpiceNetlist* spice = nullptr;
  std::string clock_port;
  std::map<std::string, double> vbn_v;  // tail bias per cell type
  double vswing_v = 0.6;   // the levels of the sources: the flip-flop's measured swing at this corner
  double level_shift_v = 0.3;
  // The stimulus and loads OpenSTA gets (spec/timing.yaml, sdc: design; set by design::spice_setup).
  double tck_s = 0;   // clock transition 20-80 % (set_clock_transition)
  double tin_s = 0;   // input transition 20-80 % (set_input_transition)
  double din_s = 0;   // input delay after the rising clock crossing (set_input_delay)
  double cout_f = 0;  // output load per side (set_load)
  double max_step_s = 2e-12;
  Stimulus stim;
  std::vector<std::string> outputs;   // output port bit nets, sampled
  std::map<std::string, bool> init;   // register net -> initial value (.ic)
};

// The path to measure: the launching clock pair (a flip-flop's CK pin, or the clock port for a path
// from an input) and the endpoint's data pin.
struct PathProbe {
  PinRef start;  // inst/CK, or the clock port (inst "")
  PinRef end;    // inst/D
  std::string end_net;
};

// The endpoint's settling in one cycle: launching edge to its last crossing before the next edge.
struct PathSample {
  int cycle = 0;
  double delay_s = 0;
  bool rise = true;  // the direction of that last crossing
};

// A net's edges and level over the checked cycles of the check run, at its driver.
struct NetActivity {
  double toggles = 0;  // crossings of v(P) - v(N) through 0 (a glitch's two count)
  double duty = 0;     // the fraction of the time v(P) - v(N) > 0
};

struct SpiceRun {
  double tper_s = 0;
  std::vector<std::vector<double>> samples;  // samples[k][j]: v(P) - v(N) of output j before edge k + 1
  std::vector<PathSample> path;              // every cycle in which the endpoint's data pin moved
  std::vector<C2qSample> c2q;                // every register, every cycle its output toggled
  double power_w = 0;
  std::map<std::string, NetActivity> activity;  // with a probe: every net but the clock's
  std::string deck_name;
};

// The static run: half period k (k = 0 .. 2 cycles - 1; even: clock high) holds the state of the check
// run's half period k until it settles.
struct StaticRun {
  double tper_s = 0;
  std::vector<std::vector<double>> samples;  // as SpiceRun's: the function at this clock
  std::vector<double> half_w;                // settled supply power of each half period
  std::vector<double> drift_w;               // its change over the window, second half minus first
  double static_w() const;                   // the mean over the half periods: the check run's static power
  double worst_drift_w() const;              // by magnitude
  std::string deck_name;
};

// The deck of one run at period tper_s (decks/design.sp rendered): run_design_spice's, and the timing
// spec's test reads its wires, loads and stimulus.
std::string design_deck(const DesignSpiceSetup& s, double tper_s, const std::optional<PathProbe>& probe);

SpiceRun run_design_spice(spice::Engine& eng, const DesignSpiceSetup& s, double tper_s,
                          const std::optional<PathProbe>& probe);

// The static run at period tper_s, its window the last window_s before each half period ends.
std::string static_deck(const DesignSpiceSetup& s, double tper_s, double window_s);
StaticRun run_static_spice(spice::Engine& eng, const DesignSpiceSetup& s, double tper_s, double window_s);

}  // namespace ebcml::design
