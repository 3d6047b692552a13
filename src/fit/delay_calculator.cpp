#include "fit/delay_calculator.h"

#include <fmt/format.h>

#include "sizing/sizer.h"
#include "util/error.h"

namespace ebcml::fit {

namespace {

constexpr double kEps = 1e-9;  // relative slack for a value given at a range's end in another rounding

void check_in(const cells::Cell& cell, const char* what, double x, double lo, double hi, double unit,
              const char* unit_name, const std::string& why) {
  if (x >= lo * (1 - kEps) && x <= hi * (1 + kEps)) return;
  throw Error(1804, fmt::format("{}: {} = {:.4g} {} outside the fitted range {:.4g}..{:.4g} {} ({})", cell.netlist, what,
                          x / unit, unit_name, lo / unit, hi / unit, unit_name, why));
}

}  // namespace

double calculator_tau_s(const FitResult& fit, const GridPoint& at, double w_n_m) {
  if (fit.calculator < 0) throw Error(1805, fmt::format("fit of {}: no calculator form", fit.cell));
  return fit.forms.at(static_cast<size_t>(fit.calculator)).model.tau({at.iss_a, at.vswing_v, at.cl_f, w_n_m, 0});
}

void check_fitted_axes(const cells::Cell& cell, const GridPoint& at) {
  if (cell.bipolar())
    throw Error(1806, fmt::format("{}: the calculator answers the SCL cells' fit (eq. 7.2); the npn13G2 latch's is the "
                            "bipolar latch model of `ebcml fit {}` (fit/cml_latch_fit.h)",
                            cell.netlist, cell.name));
  const FitAxes ax = fit_axes(cell);
  // gate: predict.vswing
  check_in(cell, "Vswing", at.vswing_v, ax.swings.front(), ax.swings.back(), 1, "V", "the fit's swings");
  // gate: predict.cl
  check_in(cell, "CL", at.cl_f, ax.cls.front(), ax.cls.back(), 1e-15, "fF", "the fit's loads");
}

void check_fitted_iss(const cells::Cell& cell, double iss_a, double vswing_v, double i_low_a, double i_high_a) {
  // gate: predict.iss
  check_in(cell, "Iss", iss_a, i_low_a, iss_top_a(i_high_a), 1e-6, "uA",
           fmt::format("regions M and H at Vswing {:.4g} V: I_LOW eq. 7.21 .. min(30 I_HIGH eq. 7.16, 3 mA)", vswing_v));
}

namespace {

Prediction checked(sizing::Sizer& sizer, const cells::Cell& cell, const FitResult& fit, const GridPoint& at) {
  check_fitted_axes(cell, at);
  Prediction p;
  p.at = at;
  const auto lim = sizer.limits(at.vswing_v, fit.av);
  p.iss_low_a = lim.i_low_a;
  p.iss_high_a = iss_top_a(lim.i_high_a);
  check_fitted_iss(cell, at.iss_a, at.vswing_v, lim.i_low_a, lim.i_high_a);
  p.bound_pct = fit.bound_pct;
  return p;
}

}  // namespace

Prediction predict(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell, const FitResult& fit,
                   const GridPoint& at) {
  sizing::Sizer sizer(eng, corner, cell);
  Prediction p = checked(sizer, cell, fit, at);
  // Sized as measure_delays sizes the fit's points (the same Sizer call for one target).
  const auto sized = sizer.size({{at.iss_a, at.vswing_v, fit.av}}).front();
  p.w_n_m = sized.params.count("w_n") ? sized.params.at("w_n") : 0.0;
  p.tau_s = calculator_tau_s(fit, at, p.w_n_m);
  return p;
}

Prediction predict_for_width(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                             const FitResult& fit, const GridPoint& at, double w_n_m) {
  sizing::Sizer sizer(eng, corner, cell);
  Prediction p = checked(sizer, cell, fit, at);
  p.w_n_m = w_n_m;
  p.tau_s = calculator_tau_s(fit, at, w_n_m);
  return p;
}

}  // namespace ebcml::fit
