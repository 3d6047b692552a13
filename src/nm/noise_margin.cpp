#include "nm/noise_margin.h"

#include <cmath>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::nm {

namespace {

void check_positive(double v, const char* what, const char* eq) {
  if (!(v > 0.0) || !std::isfinite(v)) throw Error(2020, fmt::format("{}: {} = {} must be positive", eq, what, v));
}

}  // namespace

double thermal_voltage_v(double temp_c) {
  const double t_k = temp_c + 273.15;
  check_positive(t_k, "absolute temperature", "thermal voltage");
  return kBoltzmannOverCharge_VperK * t_k;
}

double vih_bipolar_v(double vswing_v, double vt_v) {
  check_positive(vswing_v, "V_SWING", "eq. (2.13)");
  check_positive(vt_v, "V_T", "eq. (2.13)");
  const double arg = vswing_v / vt_v - 2.0;
  if (!(arg > 1.0))
    throw Error(2021, fmt::format("eq. (2.13): V_SWING = {:.4g} V is not above 3·V_T = {:.4g} V", vswing_v, 3 * vt_v));
  return vt_v * std::log(arg);
}

double nm_bipolar_v(double vswing_v, double vt_v) { return vswing_v / 2.0 - vih_bipolar_v(vswing_v, vt_v); }

double nm_bipolar_ideal_curve_v(double vswing_v, double vt_v) {
  check_positive(vswing_v, "V_SWING", "ideal curve (2.5)");
  check_positive(vt_v, "V_T", "ideal curve (2.5)");
  const double av = vswing_v / (4.0 * vt_v);  // eq. (2.10)
  if (!(av > 1.0)) throw Error(2022, fmt::format("ideal curve (2.5): gain V_SWING/(4·V_T) = {:.3g} is not above 1", av));
  // d/dv_i of -(Vs/2)·tanh(v_i/2V_T) = -av·sech²(v_i/2V_T) = -1  =>  cosh²(v_i/2V_T) = av.
  const double vih = 2.0 * vt_v * std::acosh(std::sqrt(av));
  const double voh_min = vswing_v / 2.0 * std::tanh(vih / (2.0 * vt_v));  // the curve at v_i = -vih
  return voh_min - vih;
}

double vih_mos_v(double vswing_v, double av) {
  check_positive(vswing_v, "V_SWING", "eq. (2.46)");
  if (!(av > 1.0) || !std::isfinite(av)) throw Error(2023, fmt::format("eq. (2.46): gain A_V = {} is not above 1", av));
  const double half = vswing_v / 2.0;            // R_D·I_SS, eq. (2.43)
  const double k_term = 2.0 * half * half / (av * av);  // 2·I_SS/(μCox·W/L)
  // eq. (2.46): V_IH² = 2I/k − I/(2k·A_V²)·(sqrt(1 + 8A_V²) + 1), with I/k = k_term/2.
  const double vih2 = k_term - k_term / 2.0 / (2.0 * av * av) * (std::sqrt(1.0 + 8.0 * av * av) + 1.0);
  return std::sqrt(vih2);
}

double nm_mos_v(double vswing_v, double av) {
  check_positive(vswing_v, "V_SWING", "eq. (2.47)");
  if (!(av > 1.0 / std::sqrt(2.0)) || !std::isfinite(av))
    throw Error(2024, fmt::format("eq. (2.47): gain A_V = {} is not above 1/sqrt(2)", av));
  const double s2 = std::sqrt(2.0);
  return vswing_v / 2.0 * (1.0 - s2 / av * std::sqrt(1.0 - 1.0 / (s2 * av)));
}

double nm_mos_simple_v(double vswing_v, double av) {
  check_positive(vswing_v, "V_SWING", "eq. (2.47)");
  check_positive(av, "A_V", "eq. (2.47)");
  return vswing_v / 2.0 * (1.0 - std::sqrt(2.0) / av);
}

}  // namespace ebcml::nm
