#pragma once
// What the check's decks share around one cell (decks/xcheck/): sources that drive an input pair
// through a sequence of linear edges or hold it, the loads, the reading of a run's printed values, and
// the facts of a latch or flip-flop they are built on. Only the check's decks use them.
#include <map>
#include <string>
#include <vector>

#include "deck/render.h"
#include "spice/engine.h"
#include "xcheck/bench.h"

namespace ebcml::xcheck {

// One linear edge of a pin's logic value: its centre (50 %), its full ramp, the value after it.
struct Ramp {
  double centre_s = 0, full_s = 0;
  int to = 0;
};

// The voltage of side 'p' or 'n' of an input pair at a logic value (logic 1: P high, N low).
double pin_v(const Bench& b, const std::string& pin, char side, int value);
// A pwl() of one side of a pair, from logic `from` through the edges.
std::string pwl(const Bench& b, const std::string& pin, char side, int from, const std::vector<Ramp>& ramps);
// The pair's sources V<PIN>_P / V<PIN>_N on nodes pin_p / pin_n, through the edges.
std::string pair_sources(const Bench& b, const std::string& pin, int from, const std::vector<Ramp>& ramps);
// The deck variables of one edge of input `pin` (rising: from logic 0 to 1): in_p / in_n its nodes,
// in_p0 -> in_p1 and in_n0 -> in_n1 the two sides' voltages before and after.
void edge_vars(deck::Vars& v, const Bench& b, const std::string& pin, bool rise);
// Sources holding every input but `except` at its value in `state` (IQ, a stored value, is skipped);
// Error for a pin without a value or a name that is no input. `text` gets "A=1 B=0".
std::string held_lines(const Bench& b, const std::map<std::string, int>& state, const std::string& except,
                       std::string& text);
// cl_f on each side of every output pair.
std::string load_lines(const Bench& b, double cl_f);

// The stored value (IQ) that gives output `output` the value q (IQ or IQN: its own inverse).
int stored_for(const Bench& b, const std::string& output, int q);
std::string first_output(const Bench& b);
bool is_latch(const Bench& b);  // Error for a cell that is neither latch nor flip-flop
// A flip-flop's master pair, netlist nodes M_P/M_N inside XDUT (Error naming the netlist without them:
// a source on them would land on two new, floating nodes).
void require_master_pair(const Bench& b);

// Largest step of the bisection decks (constraints, pulse widths): a quarter of the faster of the
// transitions, within 0.5..5 ps (npn13G2 cells 1 ps).
double bisection_step_s(const Bench& b, double fastest_transition_s);
// A time as a deck takes it: 12 significant digits, so that edges a bisection unit apart stay apart.
std::string time_text(double t_s);

// The value `key` a run printed; Error naming `where` when it printed none.
double value(const std::map<std::string, double>& m, const std::string& key, const std::string& where);
// Renders and runs a template with {{tmax}} at tmax_s, retrying at 1/sqrt(2) and 1/2 of it on
// "timestep too small" (an npn13G2 tail with self-heating: cml_latch_r at ss_1p08V_125C fails at
// 0.75 and 1 ps, runs at 0.53 ps).
std::map<std::string, double> run_stepped(spice::Engine& eng, const std::string& tpl, deck::Vars v, double tmax_s,
                                          const std::string& name);

}  // namespace ebcml::xcheck
