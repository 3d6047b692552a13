#pragma once
// One transistor-level run of a design at one clock period (decks/design.sp with
// design_sample.control, design_c2q.control, design_path.control and design_power.control), through the engine (cached by
// deck hash): the outputs sampled just before every capturing edge, every register's CK->Q in every
// cycle it toggles (design_c2q.control), the worst setup path OpenSTA
// named measured in every cycle where its endpoint moves, and the average supply power over the checked cycles.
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

struct SpiceRun {
  double tper_s = 0;
  std::vector<std::vector<double>> samples;  // samples[k][j]: v(P) - v(N) of output j before edge k + 1
  std::vector<PathSample> path;              // every cycle in which the endpoint's data pin moved
  std::vector<C2qSample> c2q;                // every register, every cycle its output toggled
  double power_w = 0;
  std::string deck_name;
};

// The deck of one run at period tper_s (decks/design.sp rendered): run_design_spice's, and the timing
// spec's test reads its wires, loads and stimulus.
std::string design_deck(const DesignSpiceSetup& s, double tper_s, const std::optional<PathProbe>& probe);

SpiceRun run_design_spice(spice::Engine& eng, const DesignSpiceSetup& s, double tper_s,
                          const std::optional<PathProbe>& probe);

}  // namespace ebcml::design
