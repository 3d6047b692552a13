#include "fit/fit_run.h"

#include <algorithm>
#include <chrono>
#include <cmath>

#include <fmt/format.h>

#include "defaults.h"
#include "fit/delay_calculator.h"
#include "sizing/sizer.h"
#include "util/error.h"

namespace ebcml::fit {

namespace {

std::vector<double> log_space(double a, double b, int n) {
  std::vector<double> v;
  for (int i = 0; i < n; ++i) v.push_back(a * std::pow(b / a, n == 1 ? 0.0 : static_cast<double>(i) / (n - 1)));
  return v;
}

// Secant in ln Iss on ln(calculator tau / target); each step sizes its Iss (cached ngspice runs). NaN
// when it leaves the Iss range the calculator answers (I_LOW .. iss_top_a) or does not settle.
double calculator_root_a(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell, const FitResult& r,
                         double v, double cl, double tau_s, double iss0_a) {
  const double nan = std::nan("");
  if (!std::isfinite(tau_s) || !std::isfinite(iss0_a) || iss0_a <= 0 || r.calculator < 0) return nan;
  sizing::Sizer sizer(eng, corner, cell);
  const auto lim = sizer.limits(v, r.av);
  const double lo = lim.i_low_a, hi = iss_top_a(lim.i_high_a);
  auto f = [&](double x) {
    const double iss = std::exp(x);
    const auto sz = sizer.size({{iss, v, r.av}}).front();
    const double w = sz.params.count("w_n") ? sz.params.at("w_n") : 0.0;
    return std::log(calculator_tau_s(r, {iss, v, cl}, w) / tau_s);
  };
  double x0 = std::log(iss0_a), x1 = x0 + 0.05, f0 = f(x0);
  for (int it = 0; it < 20; ++it) {
    if (std::exp(x1) < lo || std::exp(x1) > hi) return nan;
    const double f1 = f(x1);
    if (std::abs(f1) < 1e-4) return std::exp(x1);  // 0.01 % of the target
    if (f1 == f0) return nan;
    const double x2 = x1 - f1 * (x1 - x0) / (f1 - f0);
    x0 = x1;
    f0 = f1;
    x1 = x2;
  }
  return nan;
}

}  // namespace

RegionError summarize_errors(std::vector<double> e) {
  RegionError r;
  r.n = static_cast<int>(e.size());
  r.errors_pct = e;
  if (e.empty()) return r;
  for (double x : e) r.worst_pct = std::max(r.worst_pct, std::abs(x));
  std::vector<double> a;
  for (double x : e) a.push_back(std::abs(x));
  std::sort(a.begin(), a.end());
  r.median_pct = a.size() % 2 ? a[a.size() / 2] : 0.5 * (a[a.size() / 2 - 1] + a[a.size() / 2]);
  return r;
}

namespace {

DelaySample sample_of(const DelayPoint& p) {
  return {p.at.iss_a, p.at.vswing_v, p.at.cl_f, p.w_n_m, p.tau_s};
}

}  // namespace

FitAxes fit_axes(const cells::Cell& cell) {
  const double v0 = cell.family.vswing_v, dv = defaults::kFitSwingStep_V;
  FitAxes a{{v0 - dv, v0, v0 + dv}, {}};
  for (double c : defaults::kFitLoads_ff) a.cls.push_back(c * 1e-15);
  // The MUX's fit is also read by the latch model at CL' = CL + C_input (eq. 6.14).
  if (cell.kind == "scl_mux2") a.cls.back() = defaults::kFitMuxTopLoad_ff * 1e-15;
  return a;
}

double iss_top_a(double i_high_a) { return std::min(3e-3, 30 * i_high_a); }

bool within_fit_bound(double worst_unseen_m_pct) {
  return worst_unseen_m_pct <= kBoundPct;  // gate: fit.unseen_m_worst
}

CalculatorChoice choose_calculator(const std::vector<FormResult>& forms) {
  CalculatorChoice c;
  auto worst_mh = [](const FormResult& f) { return std::max(f.held_m.worst_pct, f.h.worst_pct); };
  for (size_t k = 0; k < forms.size(); ++k) {
    const auto& f = forms[k];
    if (!f.ok || !within_fit_bound(f.held_m.worst_pct)) continue;
    if (c.index < 0 || worst_mh(f) < worst_mh(forms[static_cast<size_t>(c.index)])) c.index = static_cast<int>(k);
  }
  c.meets_bound = c.index >= 0;
  if (c.index < 0) {
    for (size_t k = 0; k < forms.size(); ++k) {
      const auto& f = forms[k];
      if (f.ok && (c.index < 0 || f.held_m.worst_pct < forms[static_cast<size_t>(c.index)].held_m.worst_pct))
        c.index = static_cast<int>(k);
    }
  }
  return c;
}

FitResult fit_cell(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell, const std::string& arc_input) {
  auto t0 = std::chrono::steady_clock::now();
  FitResult r;
  r.cell = cell.name;
  r.corner = corner.name;
  r.arc = delay_arc(cell, arc_input);
  const bool default_arc = r.arc.input == delay_arc(cell).input;
  r.stem = cell.name + (default_arc ? "" : "_" + r.arc.input);
  DelayOptions opt;
  if (!default_arc) opt.arc = r.arc;
  r.nominal_vswing_v = cell.family.vswing_v;
  r.av = cell.family.av;
  r.cl_check_f = 10e-15;
  const double v0 = r.nominal_vswing_v;
  const FitAxes axes = fit_axes(cell);
  r.swings = axes.swings;
  r.cls = axes.cls;

  // Grid: per swing, two Iss in L, eight in M (log spaced between I_LOW and I_HIGH), three in H
  // (from 1.5 I_HIGH up to 30 I_HIGH or 3 mA).
  // The bipolar latch has no I_LOW (its gain is fixed by the swing, eq. 2.10): eight values from
  // 0.1 mA to 2.5 mA (npn13G2 Nx=1 stays below its 3 mA model limit), region M by convention.
  sizing::Sizer sizer(eng, corner, cell);
  std::vector<GridPoint> grid;
  std::vector<sizing::Limits> lims;
  if (!cell.bipolar()) lims = sizer.limits(r.swings, r.av);
  for (size_t s = 0; s < r.swings.size(); ++s) {
    double v = r.swings[s];
    std::vector<double> iss;
    if (cell.bipolar()) {
      r.limits.push_back({0, 0});
      iss = log_space(0.1e-3, 2.5e-3, 8);
    } else {
      const auto& lim = lims[s];
      r.limits.push_back({lim.i_low_a, lim.i_high_a});
      for (double k : {0.25, 0.5}) iss.push_back(lim.i_low_a * k);
      for (double x : log_space(lim.i_low_a * 1.05, lim.i_high_a * 0.95, 8)) iss.push_back(x);
      for (double x : log_space(lim.i_high_a * 1.5, iss_top_a(lim.i_high_a), 3)) iss.push_back(x);
    }
    for (double i : iss)
      for (double cl : r.cls) grid.push_back({i, v, cl});
  }
  r.points = measure_delays(eng, corner, cell, grid, r.av, opt);
  if (cell.bipolar())
    for (auto& p : r.points) p.region = sizing::Region::M;

  // Unseen points between the fitted swings, where the per-swing forms interpolate (scl_delay.h):
  // halfway swings, Iss at two fractions of that swing's own region M and one in H, loads off the
  // CL grid.
  {
    std::vector<double> mid;
    for (size_t s = 0; s + 1 < r.swings.size(); ++s) mid.push_back(0.5 * (r.swings[s] + r.swings[s + 1]));
    std::vector<sizing::Limits> mid_lims;
    if (!cell.bipolar()) mid_lims = sizer.limits(mid, r.av);
    std::vector<GridPoint> g;
    for (size_t s = 0; s < mid.size(); ++s) {
      const double lo = cell.bipolar() ? 0.1e-3 : mid_lims[s].i_low_a, hi = cell.bipolar() ? 2.5e-3 : mid_lims[s].i_high_a;
      std::vector<double> iss = {lo * std::pow(hi / lo, 0.3), lo * std::pow(hi / lo, 0.75)};
      if (!cell.bipolar()) iss.push_back(std::sqrt(1.5 * hi * iss_top_a(hi)));  // mid-H (log)
      for (double i : iss)
        for (double cl : {10e-15, 60e-15}) g.push_back({i, mid[s], cl});
    }
    r.between = measure_delays(eng, corner, cell, g, r.av, opt);
  }

  // Training set: every other M point along Iss for each (Vswing, CL); the rest is held out.
  r.training.assign(r.points.size(), false);
  for (double v : r.swings) {
    for (double cl : r.cls) {
      std::vector<size_t> m;
      for (size_t i = 0; i < r.points.size(); ++i) {
        const auto& p = r.points[i];
        if (p.at.vswing_v == v && p.at.cl_f == cl && p.region == sizing::Region::M) m.push_back(i);
      }
      std::sort(m.begin(), m.end(), [&](size_t a, size_t b) { return r.points[a].at.iss_a < r.points[b].at.iss_a; });
      for (size_t k = 0; k < m.size(); k += 2) r.training[m[k]] = true;
    }
  }
  std::vector<DelaySample> train;
  for (size_t i = 0; i < r.points.size(); ++i)
    if (r.training[i]) train.push_back(sample_of(r.points[i]));

  // Simplest first: the book's own form, then one change at a time. The buffered form (eq. 7.42)
  // and its two-pole combination (fit/two_pole.h) only for the source-follower cell; the W_n term
  // only where a MOS pair is sized (eq. 7.23b).
  std::vector<Form> forms;
  for (int kind : {0, 1, 2}) {  // eq. 7.2, eq. 7.42, eq. 7.42 two-pole
    if (kind > 0 && cell.kind != "scl_buf_sf") continue;
    for (bool wn : {false, true}) {
      if (wn && cell.bipolar()) continue;
      for (bool per : {false, true}) forms.push_back({kind > 0, wn, per, kind == 2});
    }
  }
  for (const Form& f : forms) {
    FormResult fr;
    fr.form = f;
    try {
      fr.model = fit_delay(f, train);
      fr.ok = true;
    } catch (const Error& e) {
      fr.error = e.what();
      r.forms.push_back(fr);
      continue;
    }
    std::vector<double> em_fit, em_held, el, eh;
    for (size_t i = 0; i < r.points.size(); ++i) {
      double e = error_pct(fr.model, sample_of(r.points[i]));
      switch (r.points[i].region) {
        case sizing::Region::L: el.push_back(e); break;
        case sizing::Region::H: eh.push_back(e); break;
        case sizing::Region::M: (r.training[i] ? em_fit : em_held).push_back(e); break;
      }
    }
    std::vector<double> eb;
    for (auto& p : r.between) eb.push_back(error_pct(fr.model, sample_of(p)));
    fr.between = summarize_errors(eb);
    fr.fit_m = summarize_errors(em_fit);
    fr.held_m = summarize_errors(em_held);
    fr.l = summarize_errors(el);
    fr.h = summarize_errors(eh);
    r.forms.push_back(fr);
  }
  const CalculatorChoice choice = choose_calculator(r.forms);
  r.calculator = choice.index;
  r.meets_bound = choice.meets_bound;
  if (r.calculator < 0) throw Error(1810, fmt::format("{}: no delay form could be fitted", cell.netlist));
  const auto& calc = r.forms[static_cast<size_t>(r.calculator)];
  r.unseen_worst_pct = std::max({calc.held_m.worst_pct, calc.h.worst_pct, calc.between.worst_pct});
  {
    // The worst unseen point read again at the playback's step and a finer one: the spread of its
    // error over the three steps is the measurement's own resolution, added to the bound.
    const DelayPoint* worst = nullptr;
    double worst_abs = -1;
    auto consider = [&](const DelayPoint& p) {
      const double e = std::abs(error_pct(calc.model, sample_of(p)));
      if (e > worst_abs) worst_abs = e, worst = &p;
    };
    for (size_t i = 0; i < r.points.size(); ++i)
      if (r.points[i].region == sizing::Region::H || (r.points[i].region == sizing::Region::M && !r.training[i]))
        consider(r.points[i]);
    for (auto& p : r.between) consider(p);
    if (worst) {
      double lo = error_pct(calc.model, sample_of(*worst)), hi = lo;
      for (double k : {defaults::kDelayStepPlayback, defaults::kDelayStepFine}) {
        DelayOptions o = opt;
        o.kstep = k;
        const auto again = measure_delays(eng, corner, cell, {worst->at}, r.av, o).front();
        const double e = error_pct(calc.model, sample_of(again));
        lo = std::min(lo, e);
        hi = std::max(hi, e);
      }
      r.step_resolution_pct = hi - lo;
    }
  }
  r.bound_pct = r.unseen_worst_pct + r.step_resolution_pct;

  // Derivations use the book's (a, b, c) at the nominal swing (the per-swing fit, where eq. 7.2 is
  // exact in its own terms; for the follower buffer eq. 7.42's, whose CL enters as d CL/Iss, i.e. as
  // an effective load d CL/(0.35 Vsw) in eq. 7.2's terms). Each derived bias is checked by one
  // ngspice run at CL = 10 fF.
  const bool buffered = cell.kind == "scl_buf_sf";
  for (auto& fr : r.forms)
    if (fr.ok && fr.form.buffered == buffered && !fr.form.two_pole && !fr.form.wn && fr.form.per_swing)
      r.derived_from = fr.model.coeffs_for(v0);
  const Coeffs& c = r.derived_from;
  r.cl_eff_f = buffered ? c.d * r.cl_check_f / (0.35 * v0) : r.cl_check_f;
  r.tau_min_s = tau_min_s(c, v0);
  r.iss_opt_pdp_a = iss_opt_pdp_a(c, v0);
  r.iss_opt_delay_a = iss_opt_delay_a(c, v0, r.cl_eff_f);
  r.tau_target_s = 3 * r.tau_min_s;  // a target halfway between the high-speed point (2 tau_min) and slow
  r.iss_target_a = iss_for_delay_a(c, v0, r.cl_eff_f, r.tau_target_s);
  DelayModel book;
  book.form.buffered = buffered;
  book.by_swing[0.0] = c;
  std::vector<GridPoint> checks;
  std::vector<DerivedCheck> dc;
  auto add_check = [&](const std::string& what, double iss, double expect) {
    if (!std::isfinite(iss) || iss <= 0 || !std::isfinite(expect)) return;
    checks.push_back({iss, v0, r.cl_check_f});
    dc.push_back({what, iss, expect, 0, 0});
  };
  add_check("Iss_opt_delay (7.10): delay 2 tau_min (7.9)", r.iss_opt_delay_a, 2 * r.tau_min_s);
  add_check("Iss_opt_PDP (7.5)", r.iss_opt_pdp_a, book.tau({r.iss_opt_pdp_a, v0, r.cl_check_f, 0, 0}));
  add_check("Iss for target 3 tau_min (7.7)", r.iss_target_a, r.tau_target_s);
  // The same target on the calculator: eq. (7.7) is the root of the plain form, whose a Iss/Vsw^2
  // (W_n ~ Iss/Vsw^2, eq. 7.23b) moderate inversion breaks (its unseen-M worst reaches 10 % on
  // scl_dlatch_r, and the (7.7) bias missed by 5.7 %). Root of calculator tau(Iss) = target at the
  // width each Iss sizes to, by secant steps in ln Iss from the (7.7) bias.
  r.iss_target_calc_a = calculator_root_a(eng, corner, cell, r, v0, r.cl_check_f, r.tau_target_s,
                                           std::isfinite(r.iss_target_a) ? r.iss_target_a : r.iss_opt_delay_a);
  add_check("Iss for target 3 tau_min, calculator's root", r.iss_target_calc_a, r.tau_target_s);
  r.target_err_pct = std::nan("");
  if (!checks.empty()) {
    auto sim = measure_delays(eng, corner, cell, checks, r.av, opt);
    for (size_t k = 0; k < dc.size(); ++k) {
      dc[k].sim_tau_s = sim[k].tau_s;
      dc[k].err_pct = 100 * (dc[k].model_tau_s - sim[k].tau_s) / sim[k].tau_s;
    }
    if (dc.back().what.rfind("Iss for target 3 tau_min, calculator", 0) == 0) r.target_err_pct = dc.back().err_pct;
  }
  r.checks = dc;
  r.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return r;
}

std::string result_line(const FitResult& r) {
  const auto& f = r.forms.at(static_cast<size_t>(r.calculator));
  return fmt::format("RESULT cell={} arc={} model={} m_worst_pct={:.2f} m_n={} l_worst_pct={:.2f} h_worst_pct={:.2f} "
                     "between_worst_pct={:.2f} target_err_pct={:.2f}",
                     r.cell, arc_name(r.arc), f.form.name(), f.held_m.worst_pct, f.held_m.n, f.l.worst_pct,
                     f.h.worst_pct, f.between.worst_pct, r.target_err_pct);
}

}  // namespace ebcml::fit
