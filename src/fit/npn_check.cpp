#include "fit/npn_check.h"

#include <algorithm>
#include <cmath>

#include "fit/junction_cap.h"

namespace ebcml::fit {

namespace {
double pct(double card, double vbic) { return 100.0 * (card - vbic) / vbic; }
constexpr double kTwoPi = 6.283185307179586;
}  // namespace

double NpnCheckRow::depletion_worst_pct() const {
  return std::max({std::fabs(pct(cbc_card_f, cbc_vbic_f)), std::fabs(pct(cbep_card_f, cbep_vbic_f)),
                   std::fabs(pct(cbcp_card_f, cbcp_vbic_f))});
}

std::vector<NpnCheckRow> check_npn(const kit::NpnParams& q0, const sizing::NpnFt& ft,
                                   const std::function<kit::NpnParams(double)>& card_at) {
  std::vector<NpnCheckRow> out;
  for (const auto& p : ft.points) {
    NpnCheckRow r;
    // V_CE = V_CB + V_BE outside the emitter resistance.
    r.temp_dev_c = q0.temp_c + q0.rth * p.ic_a * (ft.vcb_v + p.vbe_v + p.ic_a * q0.re);
    const kit::NpnParams q = card_at(r.temp_dev_c);
    const Junction je{q.cje, q.pe, q.me, q.fc}, bci{q.cjc, q.pc, q.mc, q.fc}, bcx{q.cjep, q.pc, q.mc, q.fc},
        cs{q.cjcp, q.ps, q.ms, q.fc};
    r.vcb_v = ft.vcb_v;
    r.ic_a = p.ic_a;
    // The deck holds the base at 0 and the collector at vcb; the external junctions see the drops
    // on rcx (and rbx, negligible at beta ~ 600): V(bx - cx) = -vcb + I_C rcx; the substrate
    // junction V(s1 - cx) likewise.
    const double vcx = ft.vcb_v - p.ic_a * q.rcx;
    r.cbc_card_f = q.cjc * cj_ratio(bci, p.vbc_v);
    r.cbc_vbic_f = p.cbc_f;
    r.cbep_card_f = q.cjep * cj_ratio(bcx, -vcx);
    r.cbep_vbic_f = p.cbep_f;
    r.cbcp_card_f = q.cjcp * cj_ratio(cs, p.vs1_v - vcx);
    r.cbcp_vbic_f = p.cbcp_f;
    const double gm = p.ic_a / (q.nf * q.vt_v());
    const double cje = q.cje * cj_ratio(je, p.vbe_v);
    r.cbe_card_f = cje + q.tf * gm;  // eq. (1.28) with the small-signal diffusion term (1.23)
    r.cbe_vbic_f = p.cbe_f;
    const double cbc = r.cbc_vbic_f + r.cbep_vbic_f + q.cbco;
    const double rest = (cje + q.cbeo + cbc) / gm + (q.re + q.rc()) * cbc;
    r.ft_hz = p.ft_hz;
    r.ft_estimate_hz = 1.0 / (kTwoPi * (q.tf + rest));
    r.tau_ec_s = 1.0 / (kTwoPi * p.ft_hz) - rest;
    out.push_back(r);
  }
  return out;
}

}  // namespace ebcml::fit
