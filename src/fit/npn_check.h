#pragma once
// The npn13G2 parameters read from the kit's card (kit/npn_params.h) checked against the same
// device in ngspice (sizing/npn_ft.h): at each measured bias, the depletion capacitances the card
// gives by eq. (1.9) at VBIC's own junction voltages against VBIC's op capacitances (intrinsic
// B-C cbc from cjc, extrinsic B-C cbep from cjep, collector-substrate cbcp from cjcp), the B-E
// capacitance against cje by eq. (1.9) plus tau_F g_m (eq. 1.23, 1.28), and the measured f_T
// against the hybrid-pi estimate 1/(2 pi f_T) = tau_F + (C_be,j + C_bc)/g_m + (r_e + r_c) C_bc
// (book §1.2.4, Fig. 1.6). The depletion capacitances are the check; the B-E and f_T rows show
// how far the card's tf is from the transit time the device shows (reported, not bounded).
// Self-heating: the card is evaluated at the device's temperature, ambient + rth P with
// P = I_C V_CE (VBIC's thermal node, rth from the card), since the capacitances move with it.
#include <functional>
#include <string>
#include <vector>

#include "kit/npn_params.h"
#include "sizing/npn_ft.h"

namespace ebcml::fit {

struct NpnCheckRow {
  double vcb_v = 0, ic_a = 0;
  double cbc_card_f = 0, cbc_vbic_f = 0;
  double cbep_card_f = 0, cbep_vbic_f = 0;
  double cbcp_card_f = 0, cbcp_vbic_f = 0;
  double cbe_card_f = 0, cbe_vbic_f = 0;
  double ft_hz = 0, ft_estimate_hz = 0;
  double tau_ec_s = 0;  // 1/(2 pi f_T) - (C_be,j + C_bc)/g_m - (r_e + r_c) C_bc: the transit time shown
  double temp_dev_c = 0;  // ambient + rth I_C V_CE
  double depletion_worst_pct() const;
};

// card_at(T): the card evaluated at T (kit::read_npn_params for the corner's section at T).
std::vector<NpnCheckRow> check_npn(const kit::NpnParams& q, const sizing::NpnFt& ft,
                                   const std::function<kit::NpnParams(double)>& card_at);

}  // namespace ebcml::fit
