#pragma once
// Time layout and stimulus variables of decks/constraint.sp, shared by the clock-to-Q sweep and the
// setup/hold bisection: where the clock edges and data edges sit for one point (clock transition,
// data transition, load) so that every event has settled before the next and the whole bisection
// bracket fits between the first capture and the end of the run.
#include <string>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "deck/render.h"

namespace ebcml::chr {

inline constexpr double kFastEdge_s = 20e-12;  // full ramp of the edges that only set up a state

struct SeqLayout {
  double tck = 0, tdat = 0, cl = 0;
  double tc0 = 0, tmid = 0, trf = 0, tr0 = 0, tc1 = 0, tend = 0;
  double span = 0;     // bisection bracket: data offsets -span .. +span around tc1 (s)
  double settle = 0;   // time an output is given to settle after an event
  double tstep = 0;
};

// `slow_return`: the return edge tr0 is the edge under test (a latch's opening edge), ramped like
// the clock under test; otherwise it is fast.
SeqLayout seq_layout(double tck, double tdat, double cl, bool slow_return, const CharOptions& o);

// Clock levels of a flip-flop (captures on 0 -> 1) or of a latch transparent at 1 (closes 1 -> 0).
struct ClockPolarity {
  bool l0 = false;  // the clock's logic value before the first capture edge
};
ClockPolarity clock_polarity(const cells::CellSpec& c);

// Deck variables of constraint.sp for this cell (nodes, levels, supplies, statics, loads).
deck::Vars seq_deck_vars(const cells::CellSpec& c, const CharOptions& o, const std::string& kind);

// 1 when output `pin` of a sequential cell carries the stored state, 0 when its complement
// (functions IQ / IQN, or any expression of them).
bool output_follows_state(const cells::CellSpec& c, const std::string& pin);

}  // namespace ebcml::chr
