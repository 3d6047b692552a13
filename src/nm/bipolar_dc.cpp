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

// The transfer with a measured load curve (see the header): both slope -1 points, each side of x = 0.
BipolarDc with_load(BipolarDc r, Pair p, const LoadCurve& load, double level_v, DcMode mode) {
  const bool se = mode == DcMode::single_ended;
  const double iss = p.iss;
  p.rc_iss = load.drop_at(iss);  // the self-heating term's V_CE swing (R_C I_SS for a linear load)
  const double xl = p.x_at(level_v);
  auto drop = [&](double x) { return load.drop_at(iss * (1 + x) / 2); };
  const double v_mid = 0.5 * (drop(xl) + drop(-xl));
  auto vo = [&](double x) { return se ? -(drop(x) - v_mid) : drop(-x) - drop(x); };
  auto vo_slope = [&](double x) {  // dv_o/dx, over a few of the curve's points (linear between them)
    const double h = 0.01;
    return (vo(x + h) - vo(x - h)) / (2 * h);
  };
  r.amp_v = 0.5 * (vo(-xl) - vo(xl)) / xl;  // the linear load's A at the same levels
  r.av = -vo_slope(0) / p.slope(0);
  if (r.av <= 1)
    throw Error(2001, fmt::format("bipolar DC model: gain {:.3f} at Iss {} A with the PMOS load curve has no slope -1 point",
                            r.av, iss));
  // gain(x) = -v_o'(x)/v_i'(x) falls from above 1 at x = 0 to 0 at |x| -> 1 (v_i' grows without bound).
  auto unity = [&](double sign) {
    double lo = 0, hi = 1 - 0.02;
    for (int it = 0; it < 100; ++it) {
      double m = 0.5 * (lo + hi);
      (-vo_slope(sign * m) > p.slope(sign * m) ? lo : hi) = m;
    }
    return sign * 0.5 * (lo + hi);
  };
  const double xa = unity(-1), xb = unity(+1);  // A: v_i = V_IL, v_o = V_OH; B: V_IH, V_OL
  r.vih_v = p.vi(xb);
  r.voh_min_v = vo(xa);
  r.nm_h_v = r.voh_min_v - r.vih_v;
  r.nm_l_v = p.vi(xa) - vo(xb);
  r.nm_v = std::min(r.nm_h_v, r.nm_l_v);
  return r;
}

}  // namespace

BipolarDc bipolar_dc(const std::function<kit::NpnParams(double)>& card_at, double temp_c, double iss_a,
                     double vswing_v, double level_v, DcMode mode, const LoadCurve* load) {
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
  if (load) return with_load(r, p, *load, level_v, mode);
  const double k = mode == DcMode::differential ? 1.0 : 2.0;
  for (int it = 0; it < 20; ++it) {  // A enters v_i through R_C I_SS: fixed point
    r.amp_v = vswing_v / (2 * p.x_at(level_v));
    p.rc_iss = k * r.amp_v;
  }
  r.av = r.amp_v / p.slope(0);
  if (r.av <= 1)
    throw Error(2002, fmt::format("bipolar DC model: gain {:.3f} at Iss {} A, swing {} V has no slope -1 point", r.av,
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
  r.nm_h_v = r.nm_l_v = r.nm_v;
  return r;
}

}  // namespace ebcml::nm
