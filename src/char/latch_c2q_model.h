#pragma once
// Book §6.5, eq. (6.14): an SCL D latch delays like the MUX/XOR gate of the same design loaded by
// CL' = CL + C_input, C_input being the input capacitance of its cross-coupled hold pair (eq. 6.13:
// that pair has the sampling pair's W_n and L_n). CK->Q is the MUX's lower-level (select) delay,
// eq. (6.11), D->Q its upper-level (data) delay, eq. (6.12). The MUX delays come from our own fits of
// scl_mux2 (src/fit, fit_cell on the arcs S->Z and A->Z: the calculator form, step input); C_input is
// the measured capacitance of the latch's D pin (the sampling pair, same devices as the hold pair).
// The MUX delay is the calculator's (fit/delay_calculator.h, predict_for_width) at the latch's
// target Iss and measured Vswing, for the MUX "equally designed" (§6.5): the pair width the project's
// §7.3 sizing gives the latch's nominal point (family Iss, Vswing, Av) at the nominal corner, kept at
// every corner as the library keeps its netlist. Not the netlist's own W_n: it was sized with
// fingers (ng_n = 11) by an earlier sizer and lies off the one-finger sizing curve along which the
// fit's k W_n term was identified. Not the width the corner would size to either: at ss that is
// 28 um against 19 um at tt for Av = 2, a different design from the library's cell. The prediction is compared with
// the measured arc at the grid's smallest input transition (closest to the fit's step input), the
// mean of both output edges (the fit's tau is that mean), at every load of the grid.
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "fit/fit_run.h"
#include "kit/corner.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct C2qModelRow {
  double cl_f = 0, cl_eff_f = 0;  // CL and CL' (eq. 6.14)
  double model_s = 0, measured_s = 0;
  double err_pct = 0;  // (model - measured) / measured
};

struct C2qModelTable {
  std::string cell, arc;  // arc: "CK->Q" (rising_edge) or "D->Q" (combinational, transparent)
  std::string fit_cell, fit_form;
  double iss_a = 0, vswing_v = 0, c_input_f = 0, transition_s = 0;
  double w_n_m = 0;  // the MUX's design W_n (nominal corner, nominal point)
  std::vector<C2qModelRow> rows;
  double worst_pct = 0;  // max |err_pct|
};

// `mux_fit`: the scl_mux2 fit of the matching arc (S->Z for CK->Q, A->Z for D->Q) at `corner`;
// `arc`: the measured Liberty arc (cell_rise / cell_fall over transition x load).
C2qModelTable latch_model_table(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& mux,
                                const fit::FitResult& mux_fit, const liberty::TimingArc& arc, const std::string& cell,
                                const std::string& arc_name, double iss_a, double vswing_v, double w_n_design_m,
                                double c_input_f);

}  // namespace ebcml::chr
