#pragma once
// The small-signal quantities of the npn13G2 CML latch (cells/cml_latch_*.sp, book Fig. 4.18) at
// one bias point, shared by the book's delay models (fit/cml_delay.h) and the open-circuit
// time-constant peer (fit/octc_delay.h). Linearised around the logic threshold (book §4.2): each
// switching transistor at I_SS/2, g_m = I_SS/(2 nf V_T) (eq. 1.25 with the emission coefficient),
// r_pi = beta_F/g_m (eq. 1.26); R_C = V_SWING/(2 I_SS) (eq. 2.9, V_SWING differential); r_e, r_b,
// r_c from the kit's VBIC card (kit/npn_params.h); V_BE,on by eq. (4.5) at I_SS.
#include "fit/junction_cap.h"
#include "kit/npn_params.h"

namespace ebcml::fit {

struct CmlPoint {
  double iss_a = 0, vswing_v = 0, cl_f = 0;
  double load_w_m = 0;  // total width of a PMOS load device (w_p ng_p), 0 for a resistor load
};

// The cell around the switching transistors: the npn card, the supply (the collector-substrate
// junctions see VCC, Table 4.1), and the resistance that drives the upper (D) input. The book's
// MUX/latch models assume the upper inputs driven by a gate like this one (R_C in eq. 4.18-4.19,
// §4.6); the characterisation testbench drives them from ideal sources, so r_src = 0 there.
struct CmlCell {
  kit::NpnParams q;
  double vcc_v = 2.5;
  double r_src_ohm = 0;
};

struct CmlBias {
  double vt = 0, gm = 0, rpi = 0, beta = 0;
  double rc_load = 0;  // R_C
  double a = 0;        // node swing R_C I_SS = V_SWING/2
  double vbe_on = 0;   // eq. (4.5) at I_SS
  double vbe_half = 0; // V_BE at I_SS/2 (the threshold)
  double re = 0, rb = 0, rc = 0;
  Junction je, bci, bcx, cs;  // C_je0, C_bci0 (cjc), C_bcx0 (cjep), C_cs0 (cjcp) with their phi, m
  double cbeo = 0, cbco = 0;  // fixed overlap capacitances (VBIC)
  double tf = 0;
};

CmlBias cml_bias(const CmlCell& c, const CmlPoint& p);

}  // namespace ebcml::fit
