#include "char/latch_c2q_model.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "deck/render.h"
#include "fit/delay_calculator.h"
#include "fit/delay_sweep.h"
#include "fit/fit_run.h"
#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

double netlist_param(const cells::Cell& c, const char* name) {
  auto it = c.default_params.find(name);
  if (it == c.default_params.end())
    throw Error(2270, fmt::format("{}: the .subckt gives no default '{}' (the latch model reads the hold pair's size)",
                                  c.netlist, name));
  return it->second;
}

}  // namespace

double latch_finger_w_m(const cells::Cell& latch) {
  return netlist_param(latch, "w_n") / netlist_param(latch, "ng_n");
}

double measure_hold_cgd_f(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& latch, double iss_a,
                          double vswing_v) {
  deck::Vars v = kit::corner_vars(corner);
  v.insert({{"v_mid", format_double(corner.vdd_v - vswing_v / 4)},
            {"i_half", format_double(iss_a / 2)},
            {"w_n", format_double(netlist_param(latch, "w_n"))},
            {"l_n", format_double(netlist_param(latch, "l_n"))},
            {"ng_n", format_double(netlist_param(latch, "ng_n"))}});
  const std::string tpl = deck::decks_dir() + "/gate_drain_cap.sp";
  auto m = eng.measure(deck::render_file(tpl, v), "gate_drain_cap[" + latch.name + "]");
  auto it = m.find("cgd_f");
  if (it == m.end() || !(it->second > 0))
    throw Error(2293, fmt::format("{} ({}): no positive cgd_f printed", tpl, latch.name));
  return it->second;
}

double measure_equal_mux_s(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& mux,
                           const cells::Cell& latch, const sizing::SizedPoint& latch_bias, const std::string& arc_input) {
  fit::DelayOptions o;
  o.arc = fit::delay_arc(mux, arc_input);
  // Sized like any fit point, then given the latch's devices and its tail bias.
  o.adjust = [&](fit::DelayPoint& p) {
    for (auto& [k, v] : latch.default_params)
      if (p.params.count(k)) p.params[k] = v;
    p.params["vbn"] = latch_bias.params.at("vbn");
  };
  const auto pts = fit::measure_delays(eng, corner, mux, {{latch_bias.target.iss_a, latch_bias.vswing_v, 0.0}},
                                       mux.family.av, o);
  return pts.front().tau_s;
}

C2qModelTable latch_model_table(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& mux,
                                const fit::FitResult& mux_fit, const liberty::TimingArc& arc, const cells::Cell& latch,
                                const std::string& arc_name, double iss_a, double vswing_v, double c_input_f,
                                double c_gd_f, double mux_eq0_s) {
  const std::string& cell = latch.name;
  const double w_n_m = netlist_param(latch, "w_n");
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
  t.c_gd_f = c_gd_f;
  t.w_n_m = w_n_m;
  t.mux_eq0_s = mux_eq0_s;
  t.transition_s = arc.cell_rise->index_1.front();
  // The model answers inside the MUX fit's loads only (defaults::kFitMuxTopLoad_ff): the library's load
  // grid reaches further (to 520 fF, for the designs' nets), and those columns are not compared.
  const double top_f = fit::fit_axes(mux).cls.back();
  for (size_t j = 0; j < arc.cell_rise->index_2.size(); ++j) {
    C2qModelRow r;
    r.cl_f = arc.cell_rise->index_2[j];
    r.cl_eff_f = r.cl_f + c_input_f + c_gd_f;  // eq. (6.14), the hold pair's C_gd counted twice (header)
    if (r.cl_eff_f > top_f * (1 + 1e-9)) continue;
    r.model_s = fit::predict_for_width(eng, corner, mux, mux_fit, {iss_a, vswing_v, r.cl_eff_f}, w_n_m).tau_s;
    r.measured_s = 0.5 * (arc.cell_rise->values[0][j] + arc.cell_fall->values[0][j]);
    r.err_pct = 100.0 * (r.model_s - r.measured_s) / r.measured_s;
    t.worst_pct = std::max(t.worst_pct, std::abs(r.err_pct));
    r.ext_s = mux_eq0_s + 0.69 * vswing_v / (2 * iss_a) * r.cl_eff_f;  // eq. (6.11)'s 0.69 R_D C_L, R_D eq. (7.15)
    r.ext_err_pct = 100.0 * (r.ext_s - r.measured_s) / r.measured_s;
    t.ext_worst_pct = std::max(t.ext_worst_pct, std::abs(r.ext_err_pct));
    t.rows.push_back(r);
  }
  return t;
}

}  // namespace ebcml::chr
