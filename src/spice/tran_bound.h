#pragma once
// Every ngspice transient ends by a count, never by seconds (issue 19): ngspice's smallest step is
// 1e-11 x tmax and cannot be set, so a step that collapses above it would run on without end.
// decks/tran_bound.control ({{tran_bound}} in a template) arms `stop after N` right before each
// `tran $ebc_tran`; this module makes sure every deck that runs is bounded so:
//  - a deck with a .control block: each `tran` in it must be `tran $ebc_tran` and each `run` must
//    come right after the arming lines, else an Error naming the deck file and line;
//  - a deck without one but with a .tran line (what `ebcml run` gets): decks/netlist_tran.control
//    is put before its .end, arming the bound from the line's own tstep, tstop and tmax and running
//    it, so that its .meas lines print as in batch mode;
//  - any other deck (op, dc) is returned as it is.
#include <string>

namespace ebcml::spice {

// The deck as it is run; deck_path names it in errors.
std::string bound_transients(const std::string& deck_text, const std::string& deck_path);

// What bound_transients adds to decks, for the deck hash: a change to it is a different key.
const std::string& tran_bound_text();

}  // namespace ebcml::spice
