#pragma once
// The measurements of the independent check. Each function renders one deck of decks/xcheck/ (a
// template of the check's own: its own stimulus, its own .meas statements, DC .op for static
// quantities) for one point, runs it through the engine (cached by deck hash) and returns SI values.
// Nothing here uses a characterisation template or characterisation C++: only the runner, the cell
// netlists and the bench (xcheck/bench.h). A failed run is an Error naming the deck.
#include <map>
#include <string>

#include "spice/engine.h"
#include "xcheck/bench.h"

namespace ebcml::xcheck {

// One point of an NLDM table: input (related pin) transition, 20-80 %, and load on each output side.
struct ArcPoint {
  double tin_s = 0;
  double cl_f = 0;
};

// One output edge of an arc, as the run shows it.
struct Edge {
  int out_dir = 0;           // +1: the output's logic value rose, -1: it fell, 0: it did not switch
  double delay_s = 0;        // related pin's 50 % (differential zero) to the output's
  double transition_s = 0;   // output 20-80 % of its measured differential swing
  double energy_j = 0;       // Liberty internal_power: supply energy of the edge above the static
                             // power (the level's before the output crosses, after it the new one's),
                             // less 1/2 CL Vsup^2
};

// A combinational arc (also a latch's transparent D->Q, with its enable held open): `related` makes
// one edge (rising when in_rise), every other input held at its value in `state`.
Edge measure_arc_edge(spice::Engine& eng, const Bench& b, const std::string& related, const std::string& output,
                      const std::map<std::string, int>& state, bool in_rise, const ArcPoint& pt);

// Clock-to-Q of a latch (opening edge of its enable) or flip-flop (its clocked_on edge): the output
// goes to `q_new` (1: rises) at the clock edge of transition pt.tin_s, load pt.cl_f.
Edge measure_clock_to_q(spice::Engine& eng, const Bench& b, const std::string& output, int q_new, const ArcPoint& pt);

// Setup or hold of the data pin against the clock by the library header's criteria, by bisection in
// one session: the 10 % pushout value and the pass-fail value (s; the Liberty sign convention of
// setup_* / hold_*). data_rise: the constrained edge (rise_constraint) or its opposite.
struct Constraint {
  double pushout_s = 0;
  double passfail_s = 0;
};
Constraint measure_constraint(spice::Engine& eng, const Bench& b, bool setup, bool data_rise, double t_clock_s,
                              double t_data_s);

// min_pulse_width of the clock pin: high (the rise_constraint) or low pulse, at clock transition tck_s.
double measure_min_pulse_width(spice::Engine& eng, const Bench& b, bool high, double tck_s);

// Input capacitance of `pin` per side from the charge over its own rising (or falling) ramp of
// transition tin_s, the outputs loaded by cl_f.
double measure_pin_cap(spice::Engine& eng, const Bench& b, const std::string& pin, bool rise, const ArcPoint& pt);

// DC operating point (.op) with the inputs held at `state` (a latch's or flip-flop's stored value as
// state["IQ"], verified in the result): the supply power and the tail current per tail.
struct OpPoint {
  double power_w = 0;
  double iss_a = 0;  // the tail devices' own drain (collector) current, over the cell's tails
};
OpPoint measure_op(spice::Engine& eng, const Bench& b, const std::map<std::string, int>& state);

}  // namespace ebcml::xcheck
