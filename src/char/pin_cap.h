#pragma once
// Input pin capacitance: the charge the ideal driver delivers into the pin's P side divided by its
// voltage step, from the rising and the falling ramp (decks/tran_arc.sp + decks/pin_cap.control),
// over the input transitions of the grid at the smallest, middle and largest load; the median of
// each is kept. The
// charge is integrated over the ramp itself (what an upstream driver must deliver while it switches
// the pin); the charge up to full settling (including the late Miller charge of a switching output)
// is kept beside it for reports.
#include <map>
#include <string>
#include <vector>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct PinCap {
  double rise_f = 0, fall_f = 0;            // over the ramp: median over the transitions
  double rise_settled_f = 0, fall_settled_f = 0;  // to full settling
  double capacitance_f() const { return 0.5 * (rise_f + fall_f); }
};

// `side`: the other inputs' logic values (a sensitising state where there is one).
PinCap measure_pin_cap(spice::Engine& eng, const cells::CellSpec& c, const std::string& pin,
                       const std::map<std::string, bool>& side, const CharOptions& o);

}  // namespace ebcml::chr
