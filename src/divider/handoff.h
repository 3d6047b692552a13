#pragma once
// The opening-edge setup of a latch in a two-phase chain: the divider's latches open exactly when
// the latch driving their D closes. If that driver's output crossed only just before, it has not
// moved far and goes on by the slow regeneration of the hold pair, so the receiving latch's CK->Q
// grows (scl_dlatch_p at tt, this bench: 160.6 ps with D settled, 176.4 ps with the driver's output
// crossing 13.4 ps before the edge). Liberty and OpenSTA have no check for that edge of a latch (a
// setup_rising arc turns OpenSTA's latch into a negative-level one; non_seq_setup_rising is checked
// against the same-cycle edge), so it is measured here, on the chain as wired in the divider:
// bisection on how long the driver is transparent, 10 % pushout of the receiver's CK->Q (the
// criterion of every setup in our Liberty). decks/latch_handoff.sp + latch_handoff.control.
//
// What OpenSTA gets is the effective setup: the margin at the boundary plus the CK->Q pushout that
// margin still allows. OpenSTA adds the reference CK->Q of the Liberty to the opening edge; with the
// pushout folded into the setup, a D that arrives right at the boundary gives OpenSTA the same
// D-to-Q time as the circuit (margin + pushed-out CK->Q). Without it, the minimum period of a
// two-phase chain, which runs right at that boundary, comes out short by the pushout (10 % of
// CK->Q on each of the two hand-offs of a period).
#include <string>
#include <vector>

#include "divider/divider_netlist.h"
#include "divider/divider_setup.h"
#include "spice/engine.h"

namespace ebcml::divider {

struct HandoffSetup {
  std::string inst;              // the receiving latch
  double setup_s = 0;            // effective setup (margin + pushout), worst of both data directions
  double setup_rise_s = 0, setup_fall_s = 0;
  double margin_s = 0;           // D crossing before the opening edge at the boundary (worst direction)
  double c2q_boundary_s = 0;     // CK->Q at the boundary (worst direction)
  double c2q_ref_s = 0;          // its CK->Q with D long settled (worst direction)
  double driver_c2q_s = 0;       // the driver's CK->Q in the bench
  double width_s = 0;            // final bracket width (the resolution reached)
  int transients = 0;
};

// One entry per latch of the divider (its driver and its load wired as in `d`), run on `jobs`
// sessions. A failed run, or a bracket whose failing end passes, is an error naming the deck.
std::vector<HandoffSetup> measure_handoff(spice::Engine& eng, const DividerNetlist& d, const DividerSetup& s, int jobs);

}  // namespace ebcml::divider
