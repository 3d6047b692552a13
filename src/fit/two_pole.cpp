#include "fit/two_pole.h"

#include <algorithm>
#include <cmath>


namespace ebcml::fit {

namespace {

const double kSinglePoleT50 = std::log(2.0);  // ln 2: a single pole's 50 % delay over its time constant
// P(r) = p3 r^3 + p2 r^2 + p1 r + p0: least-squares fit (relative weight) of
// (t50_exact(r, 1) - ln 2 - r) / r^2 over r in (0, 1].
constexpr double kP[4] = {0.79829971, -2.16977074, 2.06197456, -0.70622467};  // p0, p1, p2, p3

double poly(double r) { return kP[0] + r * (kP[1] + r * (kP[2] + r * kP[3])); }
double dpoly(double r) { return kP[1] + r * (2 * kP[2] + r * 3 * kP[3]); }

}  // namespace

double two_pole_t50_s(double t1, double t2) {
  const double big = std::max(t1, t2), small = std::min(t1, t2);
  if (big <= 0) return 0;
  const double r = small / big;
  return big * (kSinglePoleT50 + r + r * r * poly(r));
}

void two_pole_t50_grad(double t1, double t2, double& d1, double& d2) {
  const double big = std::max(t1, t2), small = std::min(t1, t2);
  if (big <= 0) {
    d1 = d2 = 0;
    return;
  }
  const double r = small / big;
  const double h = r + r * r * poly(r), dh = 1 + 2 * r * poly(r) + r * r * dpoly(r);
  const double d_small = dh, d_big = kSinglePoleT50 + h - r * dh;
  (t1 >= t2 ? d1 : d2) = d_big;
  (t1 >= t2 ? d2 : d1) = d_small;
}

double two_pole_t50_exact_s(double t1, double t2) {
  auto step = [&](double t) {
    if (std::abs(t1 - t2) <= 1e-12 * std::max(t1, t2)) return 1 - (1 + t / t1) * std::exp(-t / t1);
    return 1 - (t2 * std::exp(-t / t2) - t1 * std::exp(-t / t1)) / (t2 - t1);
  };
  double lo = 0, hi = 2 * (t1 + t2);  // the step response passes 0.5 before ln 2 (t1 + t2) < 2 (t1 + t2)
  for (int k = 0; k < 200; ++k) {
    double m = 0.5 * (lo + hi);
    (step(m) < 0.5 ? lo : hi) = m;
  }
  return 0.5 * (lo + hi);
}

}  // namespace ebcml::fit
