#pragma once
// DC transfer of the npn13G2 current switch with what the kit's card adds to the book's ideal
// pair (book §2.2, eq. 2.1-2.24), each transistor solved on its own at its current and temperature.
// With x = (i_C1 - i_C2)/I_C in (-1, 1) and i_C1,2 = I_C (1 +- x)/2:
//  - each transistor's V_BE is VBIC's forward transport from the card (kit::NpnParams::transport):
//    nf V_T ln(i_C q_b/is) (eq. 1.17 with the emission coefficient) with the normalised base charge
//    q_b (high injection, the knee ikf, and the Early terms q_de/ver + q_dc/vef), plus the emitter
//    and base drops re (i_C + i_B) + (rbx + rbi/q_b) i_B (Fig. 1.6);
//  - each transistor sits rth P above ambient (the card's rth), P = i_C V_CE + i_B V_BE at its own
//    collector and the common emitter node, and its card is read at that temperature;
//  - the input v_i = V_BE1 - V_BE2. Single-ended, the reference base (transistor 2) stays at the
//    input's common mode and the emitter node follows it; differential, the bases move by +-v_i/2.
//    The common mode sits `input_cm_below_supply_v` below the collectors' supply (the upper input
//    levels of cells.yaml: V_CC and V_CC - V_SWING/2);
//  - I_C = Iss alpha_clock alpha_data: the tail current less the base currents of the clock
//    transistor that steers it and of the data pair (beta_F from the card's ibei, iben).
// The output is the load's drop at each collector current: a linear R_C (rppd), or a PMOS load by
// its curve measured in ngspice (nm/pmos_load.h), whose triode drop grows faster than the current,
// so that the output of the balanced pair sits above the mid-swing reference. Single-ended
// v_o = -(V_L(i_C1) - V_mid) about V_mid, the middle of the levels at v_i = +-level_v (eq. 2.16,
// 2.20); differential v_o = V_L(i_C2) - V_L(i_C1). For the linear load R_C comes from the measured
// swing (the output's swing between v_i = -+level_v). The slope -1 points (eq. 2.11) are found on
// each side of x = 0, NM_H = V_OH - V_IH and NM_L = V_IL - V_OL there, NM = min(NM_H, NM_L)
// (eq. 2.12).
// Measured (ebcml nm, tt): cml_latch_p single-ended NM_H 4.3 / 16.8 / -13.8 mV against 4.3 / 17.3 /
// -13.6 mV from the DC sweep at 25 / -40 / 125 C, every bipolar row's gain and NM within 2.7 %. The
// form it replaces (V_BE = nf V_T ln(i (1 + i/ikf)/is), a symmetric pair's linearised self-heating)
// gave 2.3 / 14.9 / -16.1 mV: its v_i(x) was 1.5-2.6 mV off at v_i = +-125 mV (25 C), a quarter to a
// third of that the Early term q_de/ver, the rest each transistor's self-heating at its own power.
#include <functional>

#include "nm/dc_nm.h"
#include "kit/npn_params.h"
#include "nm/pmos_load.h"

namespace ebcml::nm {

struct BipolarDc {
  double temp_dev_c = 0;  // the transistors' temperature at the balanced pair
  double ic_a = 0;        // I_C, the pair's collector current
  double amp_v = 0;       // A: the output's swing over the split's (x(+level) - x(-level))
  double av = 0;          // gain at v_i = 0
  double vil_v = 0, vih_v = 0, voh_min_v = 0, vol_max_v = 0;
  double nm_h_v = 0, nm_l_v = 0, nm_v = 0;  // nm_v = min(NM_H, NM_L)
};

// card_at(T): the card at temperature T (kit::read_npn_params). iss_a: the tail current.
// vswing_v: the measured swing (differential, or of the single output; linear load only).
// level_v: the input level where it was read. load: a PMOS load's measured curve, else a linear R_C.
BipolarDc bipolar_dc(const std::function<kit::NpnParams(double)>& card_at, double temp_c, double iss_a,
                     double vswing_v, double level_v, double input_cm_below_supply_v, DcMode mode,
                     const LoadCurve* load = nullptr);

}  // namespace ebcml::nm
