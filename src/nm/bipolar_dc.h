#pragma once
// DC transfer of the npn13G2 current switch with what the kit's card adds to the book's ideal
// pair (book §2.2, eq. 2.1-2.24): the series resistances of Fig. 1.6 / Fig. 4.1, high injection and
// self-heating. With x = (i_C1 - i_C2)/I_SS in (-1, 1) and i_1,2 = I_SS (1 +- x)/2:
//  - each B-E junction carries the collector current times VBIC's base charge q_b = 1 + i/ikf
//    (high injection, the knee ikf of the card): V_BE = nf V_T ln(i (1 + i/ikf)/is) (eq. 1.17 with
//    the emission coefficient and the knee);
//  - each emitter drops i r_e and each base i r_b/(beta_F + 1) (Fig. 1.6): R_E = r_e + r_b/(beta+1);
//  - each transistor sits rth P above ambient (the card's rth) and V_BE falls with temperature by
//    phi_T = dV_BE/dT at constant current (from the card's temperature mapping); with
//    P_1 - P_2 = I_SS x (V_CE0 - R_C I_SS/2) - I_SS v_i/2 about the threshold (V_CE0 = V_BE at
//    I_SS/2: base and collector both at mid-swing),
// so the pair's input is
//   v_i (1 + phi_T rth I_SS/2) = nf V_T [ln(i_1 (1 + i_1/ikf)) - ln(i_2 (1 + i_2/ikf))]
//                               + R_E I_SS x + phi_T rth I_SS x (V_CE0 - R_C I_SS/2)
// and the output v_o = -A x, A = R_C I_SS differential (eq. 2.3b) or R_C I_SS/2 single-ended
// about the mid-swing reference (eq. 2.16, 2.20). The gain at the threshold is A/(dv_i/dx at 0)
// (eq. 2.10/2.22 when the additions vanish); the slope -1 points (eq. 2.11) where dv_i/dx = A;
// NM = A x - v_i(x) there (= V_OHmin - V_IHmin; the curve is odd, NM_H = NM_L, eq. 2.12).
// A comes from the measured swing: the DC sweep reads V_OH, V_OL at the input's logic levels
// v_i = +-level, so A = V_SWING / (2 x(level)). The card is evaluated at the device temperature
// ambient + rth (I_SS/2) V_CE0.
#include <functional>

#include "nm/dc_nm.h"
#include "kit/npn_params.h"

namespace ebcml::nm {

struct BipolarDc {
  double temp_dev_c = 0;  // device temperature used
  double n_vt = 0;        // nf V_T at it
  double r_e_ohm = 0;     // R_E = r_e + r_b / (beta_F + 1)
  double ikf_a = 0;       // high-injection knee
  double phi_t_v_per_k = 0, rth = 0, vce0_v = 0;
  double amp_v = 0;       // A
  double av = 0;          // gain at the threshold
  double vih_v = 0, voh_min_v = 0, nm_v = 0;
};

// card_at(T): the card at temperature T (kit::read_npn_params). vswing_v: the measured swing
// (differential, or of the single output); level_v: the input level where it was read.
BipolarDc bipolar_dc(const std::function<kit::NpnParams(double)>& card_at, double temp_c, double iss_a,
                     double vswing_v, double level_v, DcMode mode);

}  // namespace ebcml::nm
