#include "fit/junction_cap.h"

#include <cmath>

namespace ebcml::fit {

namespace {

// Depletion charge per C_j0 from 0 to v (the integral of eq. 1.9), continued linearly in C above fc*phi.
double charge(const Junction& j, double v) {
  const double vf = j.fc * j.phi_v;
  auto depl = [&](double x) { return j.phi_v / (1.0 - j.m) * (1.0 - std::pow(1.0 - x / j.phi_v, 1.0 - j.m)); };
  if (v <= vf) return depl(v);
  const double f = std::pow(1.0 - j.fc, -1.0 - j.m);
  return depl(vf) + f * ((1.0 - j.fc * (1.0 + j.m)) * (v - vf) + j.m / (2.0 * j.phi_v) * (v * v - vf * vf));
}

}  // namespace

double cj_ratio(const Junction& j, double v) {
  if (v <= j.fc * j.phi_v) return std::pow(1.0 - v / j.phi_v, -j.m);
  return std::pow(1.0 - j.fc, -1.0 - j.m) * (1.0 - j.fc * (1.0 + j.m) + j.m * v / j.phi_v);
}

double k_eq(const Junction& j, double v1, double v2) {
  if (std::fabs(v2 - v1) < 1e-12) return cj_ratio(j, v1);
  return (charge(j, v2) - charge(j, v1)) / (v2 - v1);
}

}  // namespace ebcml::fit
