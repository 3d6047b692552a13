#include "fit/scl_delay.h"

#include <cmath>
#include <iterator>
#include <limits>
#include <set>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "fit/lm_solve.h"
#include "fit/two_pole.h"
#include "util/error.h"

namespace ebcml::fit {

namespace {

constexpr double kK = 0.35;  // eq. (7.2): 0.69 R_D with R_D = Vswing/(2 Iss) (eq. 7.15)
const double kLn2 = std::log(2.0);

// tau = offset + sum_j theta_j col_j; theta = (a or k, b, c[, d[, e]]) (-2pole: tau1 from the first three).
struct Row {
  double offset = 0;
  std::vector<double> cols;
};

Row row_of(const Form& f, const DelaySample& s) {
  const double v = s.vswing_v, i = s.iss_a;
  Row r;
  r.cols = {f.wn ? kK * v * s.w_n_m / i : kK / v, kK * v * v / (i * i), kK * v / i};
  if (f.buffered) {
    r.cols.push_back(s.cl_f / i);
  } else {
    r.offset = kK * v * s.cl_f / i;
  }
  return r;
}

std::vector<double> theta_of(const Form& f, const Coeffs& c) {
  std::vector<double> th = {f.wn ? c.k : c.a, c.b, c.c};
  if (f.buffered) th.push_back(c.d);
  if (f.two_pole) th.push_back(c.e);
  return th;
}

Coeffs coeffs_from(const Form& f, const Eigen::VectorXd& th) {
  Coeffs c;
  (f.wn ? c.k : c.a) = th[0];
  c.b = th[1];
  c.c = th[2];
  if (f.buffered) c.d = th[3];
  if (f.two_pole) c.e = th[4];
  return c;
}

// -2pole: tau1 from the internal gate's columns (eq. 7.2 at CL = 0, the first three), tau2 the follower's.
double tau1_of(const Form& f, const DelaySample& s, const std::vector<double>& th) {
  Row r = row_of(f, s);  // buffered: no CL offset
  double t = 0;
  for (size_t j = 0; j < 3; ++j) t += th[j] * r.cols[j];
  return t / kLn2;
}
// The follower's own load e: with -wn, C_gs,buf and its source junctions scale with its width, and the
// sizing sets W_sf = W_n (book §7.5), so e is per metre of W_n, as k is for the pair's capacitance.
double self_load_f(const Form& f, const DelaySample& s, const std::vector<double>& th) {
  return f.wn ? th[4] * s.w_n_m : th[4];
}
double tau2_of(const Form& f, const DelaySample& s, const std::vector<double>& th) {
  return th[3] * (s.cl_f + self_load_f(f, s, th)) / s.iss_a;
}

// Least squares on the relative error: rows divided by the measured tau, columns scaled to unit
// norm (their natural sizes differ by many decades; unscaled, the CL/Iss column of eq. 7.42 is lost
// to round-off).
Coeffs solve(const Form& f, const std::vector<const DelaySample*>& ss) {
  const size_t n = ss.size();
  const size_t m = row_of(f, *ss.front()).cols.size();
  if (n < m) throw Error(1815, fmt::format("fit {}: {} samples for {} coefficients", f.name(), n, m));
  Eigen::MatrixXd A(n, m);
  Eigen::VectorXd y(n);
  for (size_t r = 0; r < n; ++r) {
    Row row = row_of(f, *ss[r]);
    for (size_t j = 0; j < m; ++j) A(r, j) = row.cols[j] / ss[r]->tau_s;
    y(r) = 1.0 - row.offset / ss[r]->tau_s;
  }
  Eigen::VectorXd scale = A.colwise().norm().transpose();
  for (size_t j = 0; j < m; ++j) {
    if (scale(j) == 0) throw Error(1816, fmt::format("fit {}: column {} is all zero", f.name(), j));
    A.col(j) /= scale(j);
  }
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(A);
  if (qr.rank() < static_cast<Eigen::Index>(m))
    throw Error(1817, fmt::format("fit {}: rank {} < {} (the grid does not separate the terms)", f.name(), qr.rank(), m));
  Eigen::VectorXd th = qr.solve(y).cwiseQuotient(scale);
  return coeffs_from(f, th);
}

// -2pole: Levenberg-Marquardt on the relative error, from the linear eq. 7.42 fit of the same
// samples (its d CL/Iss is 0.69 tau2, so d starts at d/ln 2; C_gs,buf at 0).
Coeffs solve_two_pole(const Form& f, const std::vector<const DelaySample*>& ss) {
  const size_t n = ss.size();
  if (n < 5) throw Error(1818, fmt::format("fit {}: {} samples for 5 coefficients", f.name(), n));
  Form lin = f;
  lin.two_pole = false;
  Coeffs c0 = solve(lin, ss);
  c0.d /= kLn2;
  c0.e = 0;
  std::vector<double> th0 = theta_of(f, c0);
  Eigen::VectorXd x0 = Eigen::Map<Eigen::VectorXd>(th0.data(), static_cast<Eigen::Index>(th0.size()));
  auto problem = [&](const Eigen::VectorXd& x, Eigen::VectorXd& r, Eigen::MatrixXd& J) {
    std::vector<double> th(x.data(), x.data() + x.size());
    r.resize(static_cast<Eigen::Index>(n));
    J.resize(static_cast<Eigen::Index>(n), x.size());
    for (size_t i = 0; i < n; ++i) {
      const DelaySample& s = *ss[i];
      const double t1 = tau1_of(f, s, th), t2 = tau2_of(f, s, th);
      double g1 = 0, g2 = 0;
      two_pole_t50_grad(t1, t2, g1, g2);
      const auto k = static_cast<Eigen::Index>(i);
      r(k) = two_pole_t50_s(t1, t2) / s.tau_s - 1;
      Row row = row_of(f, s);
      for (Eigen::Index j = 0; j < 3; ++j) J(k, j) = g1 * row.cols[static_cast<size_t>(j)] / kLn2 / s.tau_s;
      J(k, 3) = g2 * (s.cl_f + self_load_f(f, s, th)) / s.iss_a / s.tau_s;
      J(k, 4) = g2 * th[3] * (f.wn ? s.w_n_m : 1.0) / s.iss_a / s.tau_s;
    }
  };
  LmResult lm = lm_solve(problem, x0);
  if (!lm.converged || !std::isfinite(lm.cost))
    throw Error(1819, fmt::format("fit {}: Levenberg-Marquardt did not converge in {} iterations", f.name(), lm.iterations));
  return coeffs_from(f, lm.theta);
}

}  // namespace

std::string Form::name() const {
  return std::string(buffered ? "eq7.42" : "eq7.2") + (two_pole ? "-2pole" : "") + (wn ? "-wn" : "") +
         (per_swing ? "-per-swing" : "");
}

const Coeffs& DelayModel::coeffs_for(double vswing_v) const {
  if (!form.per_swing) return by_swing.begin()->second;
  for (auto& [v, c] : by_swing)
    if (std::abs(v - vswing_v) < 1e-9) return c;
  throw Error(1820, fmt::format("model {}: no coefficients for Vswing = {} V", form.name(), vswing_v));
}

namespace {

double tau_with(const Form& form, const Coeffs& c, const DelaySample& s) {
  std::vector<double> th = theta_of(form, c);
  if (form.two_pole) return two_pole_t50_s(tau1_of(form, s, th), tau2_of(form, s, th));
  Row r = row_of(form, s);
  double t = r.offset;
  for (size_t j = 0; j < th.size(); ++j) t += th[j] * r.cols[j];
  return t;
}

}  // namespace

double DelayModel::tau(const DelaySample& sample) const {
  DelaySample s = sample;
  s.cl_f *= cl_gain;
  if (!form.per_swing) return tau_with(form, by_swing.begin()->second, s);
  const double v = s.vswing_v, lo = by_swing.begin()->first, hi = by_swing.rbegin()->first;
  constexpr double kEps = 1e-9;  // a fitted swing given in another rounding
  if (v < lo - kEps || v > hi + kEps)
    throw Error(1821, fmt::format("model {}: Vswing = {} V outside the fitted swings {}..{} V", form.name(), v, lo, hi));
  auto above = by_swing.lower_bound(v - kEps);
  if (std::abs(above->first - v) <= kEps) return tau_with(form, above->second, s);
  auto below = std::prev(above);
  const double w = (v - below->first) / (above->first - below->first);
  return (1 - w) * tau_with(form, below->second, s) + w * tau_with(form, above->second, s);
}

DelayModel fit_delay(const Form& form, const std::vector<DelaySample>& samples) {
  if (samples.empty()) throw Error(1822, fmt::format("fit {}: no samples", form.name()));
  if (form.two_pole && !form.buffered) throw Error(1823, fmt::format("fit {}: -2pole needs the buffered form", form.name()));
  auto solve_form = [&](const std::vector<const DelaySample*>& ss) {
    return form.two_pole ? solve_two_pole(form, ss) : solve(form, ss);
  };
  DelayModel m;
  m.form = form;
  if (form.per_swing) {
    std::set<double> swings;
    for (auto& s : samples) swings.insert(s.vswing_v);
    for (double v : swings) {
      std::vector<const DelaySample*> ss;
      for (auto& s : samples)
        if (s.vswing_v == v) ss.push_back(&s);
      m.by_swing[v] = solve_form(ss);
    }
  } else {
    std::vector<const DelaySample*> ss;
    for (auto& s : samples) ss.push_back(&s);
    m.by_swing[0.0] = solve_form(ss);
  }
  return m;
}

double error_pct(const DelayModel& m, const DelaySample& s) { return 100.0 * (m.tau(s) - s.tau_s) / s.tau_s; }

double tau_min_s(const Coeffs& c, double v) { return kK * c.a / v; }

double iss_opt_pdp_a(const Coeffs& c, double v) {
  if (c.a <= 0 || c.b <= 0) return std::numeric_limits<double>::quiet_NaN();
  return std::sqrt(c.b / c.a) * std::pow(v, 1.5);
}

double iss_opt_delay_a(const Coeffs& c, double v, double cl) {
  // eq. (7.10) is the root of a/V^2 = b V/Iss^2 + (c+CL)/Iss (equality in 7.8). As printed, the
  // radicand reads 1 + 4ab/((c+CL) V), which is not dimensionless; solving the quadratic gives
  // 1 + 4ab/((c+CL)^2 V), used here (the unit test checks the delay is then 2 tau_min, eq. 7.9).
  if (c.a <= 0 || c.c + cl <= 0) return std::numeric_limits<double>::quiet_NaN();
  const double cc = c.c + cl;
  return cc / (2 * c.a) * v * v * (1 + std::sqrt(1 + 4 * c.a * c.b / (cc * cc * v)));
}

double iss_for_delay_a(const Coeffs& c, double v, double cl, double tau) {
  // eq. (7.7): the positive root of (tau - tau_min) Iss^2 - 0.35 V (c+CL) Iss - 0.35 b V^2 = 0;
  // the book rounds 0.35/2 to 0.17 and 4/0.35 to 11.4.
  double dt = tau - tau_min_s(c, v);
  if (dt <= 0 || c.c + cl <= 0) return std::numeric_limits<double>::quiet_NaN();
  return 0.5 * kK * v * (c.c + cl) / dt * (1 + std::sqrt(1 + 4 / kK * c.b * dt / ((c.c + cl) * (c.c + cl))));
}

}  // namespace ebcml::fit
