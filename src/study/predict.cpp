#include "study/predict.h"

#include <fmt/format.h>

#include "cells/catalog.h"
#include "fit/delay_calculator.h"

namespace ebcml::study {

void check_predict_point(const PredictOptions& o) {
  auto cat = cells::load_catalog(cells::default_catalog_path());
  fit::check_fitted_axes(cat.cell(o.cell), {o.iss_a, o.vswing_v, o.cl_f});
}

void predict(Context& ctx, const PredictOptions& o) {
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell(o.cell);
  const fit::GridPoint at{o.iss_a, o.vswing_v, o.cl_f};
  const auto& corner = ctx.corner(o.corner);
  const auto fitr = fit::fit_cell(*ctx.engine, corner, cell, o.arc);
  const auto p = fit::predict(*ctx.engine, corner, cell, fitr, at);
  const auto& form = fitr.forms.at(static_cast<size_t>(fitr.calculator)).form.name();
  fmt::print("{} {} at {}: Iss {:.4g} uA, Vswing {:.4g} V, CL {:.4g} fF (W_n {:.4g} um): tau = {:.4f} ps +- {:.2f} % "
             "({}; bound: the fit's worst error on unseen points of regions M, H and between its swings, {:.3f} %, plus "
             "the spread of that point's error read at steps tau/15, /200, /400, {:.3f} %)\n",
             cell.name, fit::arc_name(fitr.arc), corner.name, at.iss_a * 1e6, at.vswing_v, at.cl_f * 1e15,
             p.w_n_m * 1e6, p.tau_s * 1e12, p.bound_pct, form, fitr.unseen_worst_pct, fitr.step_resolution_pct);
  fmt::print("RESULT cell={} arc={} corner={} model={} tau_ps={:.4f} bound_pct={:.2f}\n", cell.name,
             fit::arc_name(fitr.arc), corner.name, form, p.tau_s * 1e12, p.bound_pct);
}

}  // namespace ebcml::study
