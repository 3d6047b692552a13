#pragma once
// The book's prediction of an SCL input's capacitance, eq. (6.13) of §6.5: each gate of a switching
// source-coupled pair sees C_input = 2/3 W_n L_n C_OX (the gate-source capacitance in saturation,
// the pair's source staying put). A pin side (X_P) may drive several gates (the XOR's upper input
// drives two pairs), so the prediction sums 2/3 W L C_OX over the sg13_lv_nmos gates on X_P.
// C_OX is measured (decks/gate_cox.sp), not taken from the model card's tox.
#include <optional>
#include <string>

#include "cells/catalog.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct GateArea {
  int gates = 0;      // sg13_lv_nmos gates tied to the pin's P node
  double wl_m2 = 0;   // sum of their drawn W x L (W: total width over the fingers)
};

// From the cell's netlist (parameter expressions resolved with the subckt defaults); nullopt when
// the pin drives no MOS gate (the npn13G2 latch: eq. 6.13 is a MOS formula).
std::optional<GateArea> pin_gate_area(const cells::Cell& cell, const std::string& pin);

// Effective C_OX of sg13_lv_nmos at `corner` (F/m^2): Cgg / (W L) of a 10 um x
// 10 um device in strong inversion (decks/gate_cox.sp).
double measure_cox_f_per_m2(spice::Engine& eng, const kit::Corner& corner);

// eq. (6.13) summed over the gates of the pin side.
inline double eq613_input_cap_f(const GateArea& g, double cox_f_per_m2) { return 2.0 / 3.0 * g.wl_m2 * cox_f_per_m2; }

}  // namespace ebcml::chr
