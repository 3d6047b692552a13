#include "nm/bipolar_dc.h"

#include <cmath>
#include <map>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::nm {

namespace {

// The card at whole kelvins above ambient, read once each (a read parses the model file); a
// transistor's V_BE and I_B are interpolated linearly between the two neighbouring temperatures
// (V_BE bends by well under a microvolt over one kelvin).
class Cards {
 public:
  Cards(const std::function<kit::NpnParams(double)>& card_at, double temp_c) : card_at_(card_at), temp_c_(temp_c) {}
  const kit::NpnParams& at(int k) {
    auto it = cards_.find(k);
    if (it == cards_.end()) it = cards_.emplace(k, card_at_(temp_c_ + k)).first;
    return it->second;
  }
  struct Dev {
    double vbe = 0, ib = 0;
  };
  Dev dev(double ic_a, double temp_c, double vbci_v) {
    const double d = temp_c - temp_c_;
    const int k = static_cast<int>(std::floor(d));
    const double f = d - k;
    const auto a = at(k).transport(ic_a, vbci_v), b = at(k + 1).transport(ic_a, vbci_v);
    return {a.vbe_v + f * (b.vbe_v - a.vbe_v), a.ib_a + f * (b.ib_a - a.ib_a)};
  }
  double ambient_c() const { return temp_c_; }

 private:
  std::function<kit::NpnParams(double)> card_at_;
  double temp_c_;
  std::map<int, kit::NpnParams> cards_;
};

class Pair {
 public:
  Pair(Cards& cards, double ic_a, double cm_below_v, bool se, std::function<double(double)> drop)
      : cards_(cards), ic_(ic_a), cm_(cm_below_v), se_(se), drop_(std::move(drop)) {
    const auto& q = cards_.at(0);
    rth_ = q.rth;
    rc_ = q.rc();
  }
  double ic() const { return ic_; }
  double drop(double x) const { return drop_(ic_ * (1 + x) / 2); }  // the load's drop at transistor 1's side

  // v_i at split x; temp1/temp2 (when given) receive the two temperatures. Voltages are taken
  // from the supply: the collectors at -V_L(i_C), the reference base at -cm (single-ended).
  double vi(double x, double* temp1 = nullptr, double* temp2 = nullptr) const {
    const double i1 = ic_ * (1 + x) / 2, i2 = ic_ * (1 - x) / 2;
    const double vc1 = -drop_(i1), vc2 = -drop_(i2);
    const double amb = cards_.ambient_c();
    double t1 = amb, t2 = amb, vbc1 = 0, vbc2 = 0, d = 0;
    for (int it = 0; it < 100; ++it) {
      const auto s1 = cards_.dev(i1, t1, vbc1), s2 = cards_.dev(i2, t2, vbc2);
      d = s1.vbe - s2.vbe;
      const double vb2 = -cm_ - (se_ ? 0.0 : d / 2), vb1 = vb2 + d, ve = vb2 - s2.vbe;
      const double n1 = amb + rth_ * (i1 * (vc1 - ve) + s1.ib * (vb1 - ve));
      const double n2 = amb + rth_ * (i2 * (vc2 - ve) + s2.ib * (vb2 - ve));
      const double c1 = vb1 - vc1 + rc_ * i1, c2 = vb2 - vc2 + rc_ * i2;  // intrinsic V_BC
      const bool done = std::fabs(n1 - t1) + std::fabs(n2 - t2) < 1e-10 && std::fabs(c1 - vbc1) + std::fabs(c2 - vbc2) < 1e-13;
      t1 = n1, t2 = n2, vbc1 = c1, vbc2 = c2;
      if (done) break;
    }
    if (temp1) *temp1 = t1;
    if (temp2) *temp2 = t2;
    return d;
  }
  double slope(double x) const {  // dv_i/dx
    const double h = 1e-5 * (1 - std::fabs(x)) + 1e-9;
    return (vi(x + h) - vi(x - h)) / (2 * h);
  }
  double x_at(double v) const {  // v_i is increasing in x
    double lo = -1 + 1e-12, hi = 1 - 1e-12;
    for (int k = 0; k < 100; ++k) {
      double m = 0.5 * (lo + hi);
      (vi(m) < v ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
  }

 private:
  Cards& cards_;
  double ic_, cm_;
  bool se_;
  std::function<double(double)> drop_;
  double rth_ = 0, rc_ = 0;
};

// The pair's collector current: the tail current less the base currents of the clock transistor
// it flows through and of the data pair (alpha_F = beta_F/(beta_F + 1) each, beta_F at the bias).
double collector_current(const kit::NpnParams& q, double iss_a) {
  auto alpha = [&](double ic) {
    const auto t = q.transport(ic, 0.0);
    return ic / (ic + t.ib_a);
  };
  const double ic_clock = iss_a * alpha(iss_a);
  return ic_clock * alpha(ic_clock / 2);
}

}  // namespace

BipolarDc bipolar_dc(const std::function<kit::NpnParams(double)>& card_at, double temp_c, double iss_a,
                     double vswing_v, double level_v, double input_cm_below_supply_v, DcMode mode,
                     const LoadCurve* load) {
  const bool se = mode == DcMode::single_ended;
  Cards cards(card_at, temp_c);
  BipolarDc r;
  r.ic_a = collector_current(cards.at(0), iss_a);
  // The output of a load at the split x, and its middle at the input's levels (single-ended).
  double r_c = 0;  // linear load
  auto drop_fn = [&](double i) { return load ? load->drop_at(i) : r_c * i; };
  Pair p(cards, r.ic_a, input_cm_below_supply_v, se, drop_fn);
  double x_lo = 0, x_hi = 0;  // x at v_i = -level, +level
  auto levels = [&] {
    x_lo = p.x_at(-level_v);
    x_hi = p.x_at(level_v);
  };
  if (load) {
    levels();
  } else {
    // R_C from the measured swing: single-ended the output moves by R_C I_C (x_hi - x_lo)/2,
    // differential by R_C I_C (x_hi - x_lo); R_C moves the collectors, hence V_CE and the
    // temperatures, hence x: a fixed point.
    const double k = se ? 2.0 : 1.0;
    r_c = k * vswing_v / r.ic_a;  // first guess: x_hi - x_lo = 1
    for (int it = 0; it < 30; ++it) {
      levels();
      const double next = k * vswing_v / (r.ic_a * (x_hi - x_lo));
      const bool done = std::fabs(next - r_c) < 1e-9 * r_c;
      r_c = next;
      if (done) break;
    }
    levels();
  }
  const double v_mid = 0.5 * (p.drop(x_lo) + p.drop(x_hi));
  auto vo = [&](double x) { return se ? -(p.drop(x) - v_mid) : p.drop(-x) - p.drop(x); };
  auto vo_slope = [&](double x) {  // dv_o/dx; a measured curve is linear between its points 1 mV apart
    const double h = load ? 0.01 : 1e-5 * (1 - std::fabs(x)) + 1e-9;
    return (vo(x + h) - vo(x - h)) / (2 * h);
  };
  r.amp_v = (vo(x_lo) - vo(x_hi)) / (x_hi - x_lo);
  double t1 = 0;
  p.vi(0.0, &t1);
  r.temp_dev_c = t1;
  r.av = -vo_slope(0) / p.slope(0);
  if (r.av <= 1)
    throw Error(2001, fmt::format("bipolar DC model: gain {:.3f} at Iss {} A ({} load) has no slope -1 point", r.av,
                                  iss_a, load ? "PMOS curve" : "linear"));
  // gain(x) = -v_o'(x)/v_i'(x) falls from above 1 at x = 0 to 0 at |x| -> 1 (v_i' grows without bound).
  auto unity = [&](double sign) {
    double lo = 0, hi = 1 - 0.02;
    for (int it = 0; it < 60; ++it) {
      double m = 0.5 * (lo + hi);
      (-vo_slope(sign * m) > p.slope(sign * m) ? lo : hi) = m;
    }
    return sign * 0.5 * (lo + hi);
  };
  const double xa = unity(-1), xb = unity(+1);  // A: v_i = V_IL, v_o = V_OH; B: V_IH, V_OL
  r.vil_v = p.vi(xa);
  r.vih_v = p.vi(xb);
  r.voh_min_v = vo(xa);
  r.vol_max_v = vo(xb);
  r.nm_h_v = r.voh_min_v - r.vih_v;
  r.nm_l_v = r.vil_v - r.vol_max_v;
  r.nm_v = std::min(r.nm_h_v, r.nm_l_v);
  return r;
}

}  // namespace ebcml::nm
