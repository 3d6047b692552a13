#pragma once
// Book §6.5, eq. (6.14): an SCL D latch delays like the MUX/XOR gate of the same design loaded by
// CL' = CL + C_input, C_input being what the latch's cross-coupled hold pair adds to each output.
// CK->Q is the MUX's lower-level (select) delay, eq. (6.11), D->Q its upper-level (data) delay,
// eq. (6.12). The MUX delays come from our own fits of scl_mux2 (src/fit, fit_cell on the arcs S->Z
// and A->Z: the calculator form, step input), read by the calculator (fit/delay_calculator.h,
// predict_for_width) at the latch's target Iss and measured Vswing.
//
// "Equally designed" (§6.5): the MUX with the latch's own devices, W_n, L_n and fingers of the
// latch's netlist. The fit is therefore sized with the netlist's finger width (cells::Cell::
// finger_w_m; the library's netlists have ~2 um fingers, the sizer's own layout one finger) and read
// at the netlist's W_n. With one-finger devices the MUX is another design: at tt the sizer gives it
// 18.8 um against 23.4 um with the netlist's fingers (narrow fingers carry less g_m per width; the
// netlist has 22.2 um), its drain junctions are unshared and its overlaps larger; with the latch's
// loads and tail its S->Z delay at CL = 0 was 100.7 ps against 82.9 ps with the latch's devices
// (ngspice, step input): the earlier model, read at the one-finger width, was +12..20 % at CL = 0.
// Limit (measured): the fit is identified on region M, whose devices below one finger width have one
// finger, so a fingered MUX's capacitance per width is not one k W_n over the grid; where the latch's
// point lies far from that branch (the PMOS-load MUX at its library bias is in region H: at ss the
// fit's H points at 0.6 V are 23-38 % off) the fit, not the extension, sets the error. The report's
// "extension alone" (measure_equal_mux_s) shows the extension with the MUX measured, not fitted.
//
// C_input is the measured capacitance of the latch's D pin plus the hold pair's C_gd. The D pin is
// a transistor of the latch's devices whose gate and drain sit on opposite sides (of D and of Q), as
// each hold transistor's gate and drain do on Q_P and Q_N, so its capacitance stands for a hold
// gate's (eq. 6.13 is that gate's 2/3 W L C_OX alone). The book has the hold pair load the outputs
// with its C_gd "as in the MUX"; but a hold transistor's gate is the opposite output, not a held
// input, so its C_gd sees twice the output's swing: one C_gd more per output (decks/gate_drain_cap.sp,
// PSP's overlap and intrinsic C_gd where the outputs cross: 9.4 fF for scl_dlatch_r at tt, 0.42 fF
// per um of W_n). Measured at tt against the MUX with the latch's devices (ngspice, step input): the
// hold pair adds the load of 34..38 fF (CK->Q, scl_dlatch_r; 39..41 fF on scl_dlatch_p) where
// C_D + C_gd is 35.6 (41.3) fF; with C_D alone (26.2 fF) the extension was 7 % short.
// Not in the model (measured at tt on scl_dlatch_r, CL = 0): the hold pair's positive feedback once
// Q crosses, -4 ps; the Liberty's 5 ps clock ramp against the fit's step, -1.6 ps (1.3 %).
//
// The prediction is compared with the measured arc at the grid's smallest input transition (closest
// to the fit's step input), the mean of both output edges (the fit's tau is that mean), at every
// load of the grid.
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "fit/fit_run.h"
#include "kit/corner.h"
#include "liberty/model.h"
#include "sizing/sizer.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct C2qModelRow {
  double cl_f = 0, cl_eff_f = 0;  // CL and CL' (eq. 6.14)
  double model_s = 0, measured_s = 0;
  double err_pct = 0;  // (model - measured) / measured
  // The extension alone: the equally designed MUX measured at CL = 0 plus 0.69 R_D CL' (eq. 6.11's
  // load term, R_D = Vswing / (2 Iss)), against the same measurement.
  double ext_s = 0, ext_err_pct = 0;
};

struct C2qModelTable {
  std::string cell, arc;  // arc: "CK->Q" (rising_edge) or "D->Q" (combinational, transparent)
  std::string fit_cell, fit_form;
  double iss_a = 0, vswing_v = 0, transition_s = 0;
  double c_input_f = 0;  // the D pin's measured capacitance
  double c_gd_f = 0;     // the hold transistor's C_gd (one more per output than the MUX has)
  double w_n_m = 0;      // the latch's (and the MUX's) W_n
  double mux_eq0_s = 0;  // the equally designed MUX measured at CL = 0 (measure_equal_mux_s)
  std::vector<C2qModelRow> rows;
  double worst_pct = 0;      // max |err_pct|
  double ext_worst_pct = 0;  // max |ext_err_pct|
};

// The latch's finger width (W_n / ng_n of its netlist): the layout the MUX fit is sized with.
double latch_finger_w_m(const cells::Cell& latch);

// C_gd of the latch's hold transistor (decks/gate_drain_cap.sp): its netlist's W_n, L_n, ng_n with
// gate and drain at the middle of the output levels (supply - vswing/4), half of iss_a through it.
double measure_hold_cgd_f(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& latch, double iss_a,
                          double vswing_v);

// The MUX equally designed, measured: `mux` with the latch's netlist sizes and tail bias (the vbn of
// `latch_bias`, Sizer::library_bias) on the fit's delay deck (step input), arc `arc_input` ("S" or
// "A") at CL = 0, at the latch's target Iss and measured swing. Separates the fit's error from the
// extension's (eq. 6.14 with C_input + C_gd) in the report.
double measure_equal_mux_s(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& mux,
                           const cells::Cell& latch, const sizing::SizedPoint& latch_bias, const std::string& arc_input);

// `mux`: scl_mux2 with the latch's finger width; `mux_fit`: its fit of the matching arc (S->Z for
// CK->Q, A->Z for D->Q) at `corner`; `arc`: the measured Liberty arc (cell_rise / cell_fall over
// transition x load).
// The fit is read at the latch's W_n (its netlist's).
C2qModelTable latch_model_table(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& mux,
                                const fit::FitResult& mux_fit, const liberty::TimingArc& arc, const cells::Cell& latch,
                                const std::string& arc_name, double iss_a, double vswing_v, double c_input_f,
                                double c_gd_f, double mux_eq0_s);

}  // namespace ebcml::chr
