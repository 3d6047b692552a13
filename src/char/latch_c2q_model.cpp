#include "char/latch_c2q_model.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "fit/delay_calculator.h"
#include "fit/fit_run.h"
#include "util/error.h"

namespace ebcml::chr {

C2qModelTable latch_model_table(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& mux,
                                const fit::FitResult& mux_fit, const liberty::TimingArc& arc, const std::string& cell,
                                const std::string& arc_name, double iss_a, double vswing_v, double w_n_design_m,
                                double c_input_f) {
  if (mux_fit.calculator < 0) throw Error(2262, fmt::format("fit of {}: no calculator form", mux_fit.cell));
  if (!arc.cell_rise || !arc.cell_fall)
    throw Error(2263, fmt::format("cell {}: arc {} has no cell_rise/cell_fall table", cell, arc_name));
  const auto& form = mux_fit.forms.at(static_cast<size_t>(mux_fit.calculator));
  C2qModelTable t;
  t.cell = cell;
  t.arc = arc_name;
  t.fit_cell = mux_fit.cell + " " + fit::arc_name(mux_fit.arc);
  t.fit_form = form.form.name();
  t.iss_a = iss_a;
  t.vswing_v = vswing_v;
  t.c_input_f = c_input_f;
  t.w_n_m = w_n_design_m;
  t.transition_s = arc.cell_rise->index_1.front();
  // The model answers inside the MUX fit's loads only (defaults::kFitMuxTopLoad_ff): the library's load
  // grid reaches further (to 520 fF, for the designs' nets), and those columns are not compared.
  const double top_f = fit::fit_axes(mux).cls.back();
  for (size_t j = 0; j < arc.cell_rise->index_2.size(); ++j) {
    C2qModelRow r;
    r.cl_f = arc.cell_rise->index_2[j];
    r.cl_eff_f = r.cl_f + c_input_f;  // eq. (6.14)
    if (r.cl_eff_f > top_f * (1 + 1e-9)) continue;
    r.model_s = fit::predict_for_width(eng, corner, mux, mux_fit, {iss_a, vswing_v, r.cl_eff_f}, w_n_design_m).tau_s;
    r.measured_s = 0.5 * (arc.cell_rise->values[0][j] + arc.cell_fall->values[0][j]);
    r.err_pct = 100.0 * (r.model_s - r.measured_s) / r.measured_s;
    t.worst_pct = std::max(t.worst_pct, std::abs(r.err_pct));
    t.rows.push_back(r);
  }
  return t;
}

}  // namespace ebcml::chr
