#include "fit/fit_report.h"

#include <cmath>
#include <filesystem>

#include <fmt/format.h>

#include "report/gnuplot.h"
#include "report/histogram.h"
#include "report/markdown.h"
#include "report/provenance.h"
#include "util/text.h"

namespace ebcml::fit {

namespace {

std::string num_or_na(double x, const char* f = "{:.4g}") { return std::isfinite(x) ? fmt::format(fmt::runtime(f), x) : "n/a"; }

std::string coeff_row(const Coeffs& c, const Form& f) {
  std::string s = f.wn ? fmt::format("k = {} fF/um", num_or_na(c.k * 1e9)) : fmt::format("a = {} ps*V", num_or_na(c.a * 1e12));
  s += fmt::format(", b = {} fF*mA/V, c = {} fF", num_or_na(c.b * 1e18), num_or_na(c.c * 1e15));
  if (f.buffered) s += fmt::format(", d = {} V", num_or_na(c.d));
  if (f.two_pole) s += f.wn ? fmt::format(", e = {} fF/um", num_or_na(c.e * 1e9)) : fmt::format(", e = {} fF", num_or_na(c.e * 1e15));
  return s;
}

}  // namespace

std::string fit_report_markdown(const FitResult& r) {
  std::string md = fmt::format("# Delay fit: {} {} at {}\n\n", r.cell, arc_name(r.arc), r.corner);
  md += report::provenance_line() + "\n\n";
  md += fmt::format(
      "Written by `ebcml fit {} --corner {}{}`. Every number below is an ngspice measurement or a fit to them.\n"
      "tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges{}. "
      "Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares "
      "on the relative error (normalised columns) to alternate region-M points; tested on the other M points and "
      "on all of L and H. Bound: worst unseen-M error <= {} %. Between swings: unseen points at the swings halfway "
      "between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing "
      "form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H "
      "grid; its stated bound is its worst over unseen M, H and between swings ({:.3f} %) plus the spread of that "
      "point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 "
      "({:.3f} %; src/defaults.h): {:.2f} %.\n\n",
      r.cell, r.corner, r.stem == r.cell ? "" : " --arc " + r.arc.input, r.cell.find("latch") != std::string::npos || r.cell.find("dff") != std::string::npos
                            ? " (CK -> Q)"
                            : "",
      kBoundPct, r.unseen_worst_pct, r.step_resolution_pct, r.bound_pct);
  if (r.cell.find("_sf_") != std::string::npos)
    md += "Buffered forms (book §7.5): eq7.42 replaces CL/Iss by d CL/Iss (the follower's CL/g_m,buf, eq. 6.8, "
          "added to the internal gate, eq. 6.7). eq7.42-2pole keeps the same two stages but combines them as the "
          "50 % point of two real poles, tau1 = (eq. 7.2 at CL = 0)/ln 2 and tau2 = d (CL + e)/Iss (d = "
          "Iss/g_m,buf, e = C_gs,buf; with -wn e W_n, as the follower is sized W_sf = W_n), instead of summing 0.69 tau1 + 0.69 tau2: the book assumes the follower's "
          "pole is at least ten times away (§6.3), which fails here (I_SF = Iss, W_sf = W_n: tau2 passes tau1 as "
          "CL grows). Fitted by Levenberg-Marquardt on the relative error from the eq7.42 fit.\n\n";
  md += fmt::format("Grid: Vswing {} V; CL {} fF; Iss per swing: 2 in L, 8 in M, 3 in H ({} points, {} s wall incl. "
                    "sizing, cache {}).\n\n",
                    fmt::join(r.swings, ", "), [&] {
                      std::vector<std::string> c;
                      for (double x : r.cls) c.push_back(num_or_na(x * 1e15, "{:g}"));
                      return fmt::format("{}", fmt::join(c, ", "));
                    }(),
                    r.points.size(), num_or_na(r.wall_s, "{:.0f}"), "by deck hash");
  report::Table lim{{"Vswing (V)", "I_LOW (uA), eq. 7.21", "I_HIGH (uA), eq. 7.16"}, {}, {}};
  for (size_t k = 0; k < r.swings.size(); ++k)
    lim.rows.push_back({num_or_na(r.swings[k], "{:g}"), num_or_na(r.limits[k].first * 1e6, "{:.3g}"), num_or_na(r.limits[k].second * 1e6, "{:.3g}")});
  md += report::markdown_table(lim) + "\n";

  md += "## Forms and errors (%, |model - ngspice| / ngspice)\n\n";
  report::Table t{{"form", "coefficients", "fit M (n, worst)", "unseen M (n, worst, median)", "L (n, worst)",
                   "H (n, worst)", "between swings (n, worst)", fmt::format("meets {} %", kBoundPct)},
                  {},
                  {}};
  for (size_t k = 0; k < r.forms.size(); ++k) {
    const auto& f = r.forms[k];
    if (!f.ok) {
      t.rows.push_back({f.form.name(), f.error, "", "", "", "", "", "no"});
      continue;
    }
    std::string co;
    for (auto& [v, c] : f.model.by_swing)
      co += (co.empty() ? "" : "; ") + (f.form.per_swing ? fmt::format("{} V: ", v) : "") + coeff_row(c, f.form);
    std::string name = f.form.name();
    if (static_cast<int>(k) == r.calculator) name += " (calculator)";
    t.rows.push_back({name, co, fmt::format("{}, {:.2f}", f.fit_m.n, f.fit_m.worst_pct),
                      fmt::format("{}, {:.2f}, {:.2f}", f.held_m.n, f.held_m.worst_pct, f.held_m.median_pct),
                      fmt::format("{}, {:.1f}", f.l.n, f.l.worst_pct), fmt::format("{}, {:.1f}", f.h.n, f.h.worst_pct),
                      fmt::format("{}, {:.2f}", f.between.n, f.between.worst_pct), within_fit_bound(f.held_m.worst_pct) ? "yes" : "no"});
  }
  md += report::markdown_table(t) + "\n";

  const bool buffered = r.cell.find("_sf_") != std::string::npos;
  md += fmt::format("## Derived from eq. ({}) at Vswing = {} V (per-swing fit), checked by ngspice at CL = {} fF\n\n",
                    buffered ? "7.42; CL enters eq. 7.2's formulas as d CL/(0.35 Vsw)" : "7.2", r.nominal_vswing_v,
                    num_or_na(r.cl_check_f * 1e15, "{:g}"));
  md += fmt::format("tau_min = 0.35 a/Vsw (7.3) = {} ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = {} uA; "
                    "Iss_opt_delay (7.10) = {} uA; target 3 tau_min = {} ps -> Iss (7.7) = {} uA, and {} uA as the root of the "
                    "calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate "
                    "inversion breaks). The target's stated error is the calculator root's.\n\n",
                    num_or_na(r.tau_min_s * 1e12), num_or_na(r.iss_opt_pdp_a * 1e6), num_or_na(r.iss_opt_delay_a * 1e6),
                    num_or_na(r.tau_target_s * 1e12), num_or_na(r.iss_target_a * 1e6), num_or_na(r.iss_target_calc_a * 1e6));
  report::Table d{{"check", "Iss (uA)", "model / target (ps)", "ngspice (ps)", "error (%)"}, {}, {}};
  for (auto& c : r.checks)
    d.rows.push_back({c.what, num_or_na(c.iss_a * 1e6), num_or_na(c.model_tau_s * 1e12), num_or_na(c.sim_tau_s * 1e12), num_or_na(c.err_pct, "{:+.2f}")});
  md += (r.checks.empty() ? std::string("(no derived check: a or b not positive, see the coefficients)\n")
                          : report::markdown_table(d)) +
        "\n";

  const auto& calc = r.forms.at(static_cast<size_t>(r.calculator));
  const FormResult* book = nullptr;
  for (auto& f : r.forms)
    if (f.ok && !f.form.buffered && !f.form.wn && !f.form.per_swing) book = &f;
  auto hist = [&](const FormResult& f, const char* region, const RegionError& e) {
    return fmt::format("{} in region {} ({} points):\n```\n{}```\n", f.form.name(), region, e.n,
                       report::text_histogram(e.errors_pct, e.worst_pct > 50 ? 10.0 : e.worst_pct > 10 ? 2.0 : 1.0));
  };
  md += "## Error histograms, regions L and H (%)\n\n";
  md += hist(calc, "L", calc.l) + hist(calc, "H", calc.h);
  if (book && book != &calc) md += hist(*book, "L", book->l) + hist(*book, "H", book->h);
  return md;
}

std::string write_fit_summary(const std::vector<FitResult>& rs, const std::string& dir, double wall_s, int jobs,
                              int runs, const std::string& corner) {
  std::string md = fmt::format("# Delay fits at {}\n\nWritten by `ebcml fit` ({} cells, {:.0f} s wall with {} parallel "
                               "ngspice jobs, {} ngspice sessions run; points already in the cache are not re-run). "
                               "Unseen-M worst is the acceptance (<= {} %); L and H are extrapolations, reported.\n\n",
                               corner, rs.size(), wall_s, jobs, runs, kBoundPct);
  md += report::provenance_line() + "\n\n";
  report::Table t{{"cell", "calculator form", "unseen M worst %", "n", "L worst %", "H worst %", "between swings worst %",
                   "eq7.2 unseen M worst %", "target error %", fmt::format("meets {} %", kBoundPct)},
                  {},
                  {}};
  for (auto& r : rs) {
    const auto& f = r.forms.at(static_cast<size_t>(r.calculator));
    double book = std::nan("");
    for (auto& g : r.forms)
      if (g.ok && !g.form.buffered && !g.form.wn && !g.form.per_swing) book = g.held_m.worst_pct;
    t.rows.push_back({fmt::format("[{0}]({0}.md)", r.stem), f.form.name(), num_or_na(f.held_m.worst_pct, "{:.2f}"),
                      std::to_string(f.held_m.n), f.l.n ? num_or_na(f.l.worst_pct, "{:.1f}") : "-",
                      f.h.n ? num_or_na(f.h.worst_pct, "{:.1f}") : "-", num_or_na(f.between.worst_pct, "{:.2f}"),
                      num_or_na(book, "{:.1f}"), num_or_na(r.target_err_pct, "{:+.2f}"), r.meets_bound ? "yes" : "NO"});
  }
  md += report::markdown_table(t);
  std::string miss;
  for (auto& r : rs)
    if (!r.meets_bound) miss += (miss.empty() ? "" : ", ") + r.cell;
  if (!miss.empty())
    md += "\nNo form meets the bound for: " + miss +
          ". Each cell's report shows every form's errors (the npn13G2 latches are fitted with the book's bipolar "
          "models, fit/cml_latch_fit.h, and reported in their own files).\n";
  std::string path = dir + "/summary.md";
  write_file_atomic(path, md);
  return path;
}

void write_fit_csv(const FitResult& r, const std::string& path) {
  std::string out = "iss_a,vswing_v,cl_f,region,w_n_m,tau_s,training";
  for (auto& f : r.forms) out += ",err_pct_" + f.form.name();
  out += "\n";
  for (size_t i = 0; i < r.points.size(); ++i) {
    const auto& p = r.points[i];
    out += fmt::format("{},{},{},{},{},{},{}", p.at.iss_a, p.at.vswing_v, p.at.cl_f, sizing::region_name(p.region),
                       p.w_n_m, p.tau_s, r.training[i] ? 1 : 0);
    DelaySample s{p.at.iss_a, p.at.vswing_v, p.at.cl_f, p.w_n_m, p.tau_s};
    for (auto& f : r.forms) out += f.ok ? fmt::format(",{:.3f}", error_pct(f.model, s)) : std::string(",");
    out += "\n";
  }
  write_file_atomic(path, out);
}

std::string write_fit_report(const FitResult& r, const std::string& dir) {
  std::filesystem::create_directories(dir);
  std::string path = dir + "/" + r.stem + ".md";
  write_file_atomic(path, fit_report_markdown(r));
  if (report::gnuplot_available()) {
    std::filesystem::create_directories(dir + "/png");
    const auto& f = r.forms.at(static_cast<size_t>(r.calculator));
    report::Series sim{"ngspice", {}, {}, "points"}, mod{f.form.name(), {}, {}, "points"};
    report::Series err{"error %", {}, {}, "points"};
    for (auto& p : r.points) {
      DelaySample s{p.at.iss_a, p.at.vswing_v, p.at.cl_f, p.w_n_m, p.tau_s};
      sim.x.push_back(p.at.iss_a * 1e6);
      sim.y.push_back(p.tau_s * 1e12);
      mod.x.push_back(p.at.iss_a * 1e6);
      mod.y.push_back(f.model.tau(s) * 1e12);
      err.x.push_back(p.at.iss_a * 1e6);
      err.y.push_back(error_pct(f.model, s));
    }
    report::plot_png({dir + "/png/" + r.stem + "_delay.png", r.stem + ": delay vs Iss", "Iss (uA)", "tau (ps)", {sim, mod}});
    report::plot_png({dir + "/png/" + r.stem + "_error.png", r.stem + ": model error vs Iss", "Iss (uA)", "error (%)", {err}});
  }
  return path;
}

}  // namespace ebcml::fit
