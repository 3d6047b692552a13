#include "nm/bipolar_dc.h"

#include <cmath>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::nm {

namespace {

// The pair's input for a current split x (see the header).
struct Pair {
  double iss, n_vt, re, ikf, phi_rth, vce0, rc_iss;
  double vi(double x) const {
    const double i1 = iss * (1 + x) / 2, i2 = iss * (1 - x) / 2;
    const double f = n_vt * (std::log(i1 * (1 + i1 / ikf)) - std::log(i2 * (1 + i2 / ikf))) + re * iss * x +
                     phi_rth * iss * x * (vce0 - rc_iss / 2);
    return f / (1 + phi_rth * iss / 2);
  }
  double slope(double x) const {  // dv_i/dx
    const double h = 1e-7 * (1 - std::fabs(x)) + 1e-12;
    return (vi(x + h) - vi(x - h)) / (2 * h);
  }
  double x_at(double v) const {  // v_i is increasing in x
    double lo = 0, hi = 1 - 1e-12;
    for (int k = 0; k < 200; ++k) {
      double m = 0.5 * (lo + hi);
      (vi(m) < v ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
  }
};

}  // namespace

BipolarDc bipolar_dc(const std::function<kit::NpnParams(double)>& card_at, double temp_c, double iss_a,
                     double vswing_v, double level_v, DcMode mode) {
  BipolarDc r;
  const double ic = iss_a / 2;
  // Self-heating: the temperature moves V_BE, which moves the power; a few passes settle it.
  kit::NpnParams q = card_at(temp_c);
  r.temp_dev_c = temp_c;
  for (int k = 0; k < 3; ++k) {
    r.temp_dev_c = temp_c + q.rth * ic * q.vbe_v(ic);
    q = card_at(r.temp_dev_c);
  }
  r.n_vt = q.nf * q.vt_v();
  r.r_e_ohm = q.re + q.rb() / (q.beta(ic) + 1);
  r.ikf_a = q.ikf;
  r.rth = q.rth;
  r.vce0_v = q.vbe_v(ic);
  r.phi_t_v_per_k = card_at(r.temp_dev_c + 0.5).vbe_v(ic) - card_at(r.temp_dev_c - 0.5).vbe_v(ic);
  // R_C I_SS from A: differential A = R_C I_SS, single-ended A = R_C I_SS / 2; A from the swing.
  Pair p{iss_a, r.n_vt, r.r_e_ohm, r.ikf_a, r.phi_t_v_per_k * r.rth, r.vce0_v, 0.0};
  const double k = mode == DcMode::differential ? 1.0 : 2.0;
  for (int it = 0; it < 20; ++it) {  // A enters v_i through R_C I_SS: fixed point
    r.amp_v = vswing_v / (2 * p.x_at(level_v));
    p.rc_iss = k * r.amp_v;
  }
  r.av = r.amp_v / p.slope(0);
  if (r.av <= 1)
    throw Error(fmt::format("bipolar DC model: gain {:.3f} at Iss {} A, swing {} V has no slope -1 point", r.av,
                            iss_a, vswing_v));
  // The slope -1 point: dv_i/dx = A, with dv_i/dx rising from its value at 0 to infinity at 1.
  double lo = 0, hi = 1 - 1e-9;
  for (int it = 0; it < 100; ++it) {
    double m = 0.5 * (lo + hi);
    (p.slope(m) < r.amp_v ? lo : hi) = m;
  }
  const double x = 0.5 * (lo + hi);
  r.vih_v = p.vi(x);
  r.voh_min_v = r.amp_v * x;
  r.nm_v = r.voh_min_v - r.vih_v;
  return r;
}

}  // namespace ebcml::nm
