#pragma once
// The divider at transistor level (decks/divider.sp: the four latch netlists, the same wires as the
// SPEF), run in ngspice through the engine (one session each, cached by deck hash):
//  - its maximum toggle frequency by in-session bisection on the clock period
//    (decks/divider_fmax.control: a period passes when all four outputs divide by 4 over p_ncheck
//    output periods after a warm-up: crossing count, half periods, full periods, the phase order);
//  - the delay of one timing path (decks/divider_path.control: launching CK crossing to endpoint D
//    crossing, averaged over several output periods at a given clock period).
#include <string>

#include "divider/divider_netlist.h"
#include "divider/divider_setup.h"
#include "spice/engine.h"

namespace ebcml::divider {

struct FmaxCheck {
  int nwarm = 8;                // clock periods before the check window
  int ncheck = 8;               // output periods checked
  double half_tol = 0.5;        // half period within 2 tper +- this (tper): duty 50 +- 12.5 %
  double period_tol = 0.08;     // full period within 4 tper +- this (tper): 2 %
  double rel_resolution = 0.005;  // bisection stops at (hi - lo) / hi <= this
};

struct FmaxResult {
  double t_pass_s = 0, t_fail_s = 0;  // the bracket: shortest passing and longest failing period
  double amp_v = 0;                   // smallest output peak |v(P) - v(N)| at the passing end
  int transients = 0;
  double fmax_hz() const { return 1.0 / t_pass_s; }
};

// Bisection between t_hi_s (must pass) and t_lo_s (must fail); Error naming the deck otherwise: the
// session of fmax_sweep on decks/divider.sp, judged by fmax_result.
FmaxResult spice_fmax(spice::Engine& eng, const DividerNetlist& d, const DividerSetup& s, double t_hi_s, double t_lo_s,
                      const FmaxCheck& c = {});

// The session of spice_fmax on `base_deck` (rendered, with `.param tper`, no .control): the trial's checks
// (decks/divider_fmax_output.control on each of d's outputs q1..q4 at its driver nodes,
// decks/divider_fmax_phase.control on each Johnson hand-off) with c's tolerances, in the bisection of
// decks/divider_fmax.control.
spice::SweepSpec fmax_sweep(const std::string& name, const std::string& base_deck, const DividerNetlist& d,
                            double t_hi_s, double t_lo_s, double max_step_s, const FmaxCheck& c);
// The session's answer: Error naming `where` when the guess t_hi_s fails, t_lo_s passes, or the
// bracket is wider than c.rel_resolution.
FmaxResult fmax_result(const spice::SweepPoint& p, const std::string& where, double t_hi_s, double t_lo_s,
                       const FmaxCheck& c);

// A path delay lies in (0, tper]; Error naming `where` otherwise.
void check_path_delay(double delay_s, double tper_s, const std::string& where);
// An average supply power is positive; Error naming `where` otherwise.
void check_power(double power_w, const std::string& where);

// A timing path as OpenSTA names it: the launching latch (its CK pin's edge) and the endpoint latch
// (its D pin's edge); rise = the pin's logic value goes 0 -> 1.
struct PathEnds {
  std::string start_inst;
  bool ck_rise = true;
  std::string end_inst;
  bool d_rise = true;
};

struct PathResult {
  double delay_s = 0;   // mean over the occurrences
  double spread_s = 0;  // max - min
  int occurrences = 0;
};

// The average supply power of the running divider at period tper_s (decks/divider_power.control), W.
double spice_power_w(spice::Engine& eng, const DividerNetlist& d, const DividerSetup& s, double tper_s, int nwarm = 12,
                     int ncheck = 4);

PathResult spice_path(spice::Engine& eng, const DividerNetlist& d, const DividerSetup& s, const PathEnds& p,
                      double tper_s, int nwarm = 12, int occurrences = 4);

}  // namespace ebcml::divider
