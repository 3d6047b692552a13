#include "study/fit_cells.h"

#include <chrono>
#include <cstdio>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "deck/render.h"
#include "fit/cml_fit_report.h"
#include "fit/cml_latch_fit.h"
#include "fit/fit_report.h"
#include "fit/fit_run.h"
#include "spice/pool.h"
#include "util/error.h"

namespace ebcml::study {

void fit_cells(Context& ctx, const FitOptions& o) {
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& corner = ctx.corner(o.corner);
  std::string dir = o.report_dir.empty() ? deck::project_dir() + "/reports/fit" : o.report_dir;
  // npn13G2 CML latches get the book's bipolar models (fit/cml_latch_fit.h); the SCL cells eq. (7.2).
  std::vector<const cells::Cell*> list, cml;
  for (auto& n : o.cells) (cat.cell(n).bipolar() ? cml : list).push_back(&cat.cell(n));
  std::vector<fit::FitResult> results(list.size());
  std::vector<fit::CmlFitResult> cml_results(cml.size());
  std::vector<std::function<void()>> jobs;
  for (size_t k = 0; k < list.size(); ++k)
    jobs.push_back([&, k] { results[k] = fit::fit_cell(*ctx.engine, corner, *list[k], o.arc); });
  for (size_t k = 0; k < cml.size(); ++k)
    jobs.push_back([&, k] { cml_results[k] = fit::fit_cml_latch(*ctx.engine, corner, *cml[k]); });
  auto t0 = std::chrono::steady_clock::now();
  auto rep = spice::run_pool(jobs, ctx.jobs, "fit");
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  if (!rep.errors.empty()) {
    for (size_t k = 1; k < rep.errors.size(); ++k) std::fprintf(stderr, "ebcml: %s\n", rep.errors[k].c_str());
    throw Error::passed(rep.errors.front());
  }
  for (auto& r : results) {
    std::string path = fit::write_fit_report(r, dir);
    if (!o.csv_dir.empty()) fit::write_fit_csv(r, o.csv_dir + "/" + r.stem + ".csv");
    const auto& f = r.forms.at(static_cast<size_t>(r.calculator));
    fmt::print("{} {}: {} (unseen M worst {:.2f} % over {} points{}; between swings {:.2f} %; stated bound {:.2f} %), "
               "report {}\n",
               r.cell, fit::arc_name(r.arc), f.form.name(), f.held_m.worst_pct, f.held_m.n,
               r.meets_bound ? "" : fmt::format(", MISSES the {} % bound", defaults::kFitBoundPct), f.between.worst_pct,
               r.bound_pct, path);
    fmt::print("  tau_min (7.3) {:.4g} ps; Iss_opt_PDP (7.5) {:.4g} uA; Iss_opt_delay (7.10) {:.4g} uA; "
               "target {:.4g} ps -> Iss (7.7) {:.4g} uA\n",
               r.tau_min_s * 1e12, r.iss_opt_pdp_a * 1e6, r.iss_opt_delay_a * 1e6, r.tau_target_s * 1e12,
               r.iss_target_a * 1e6);
    for (auto& c : r.checks)
      fmt::print("  {}: Iss {:.4g} uA, model/target {:.4g} ps, ngspice {:.4g} ps ({:+.2f} %)\n", c.what,
                 c.iss_a * 1e6, c.model_tau_s * 1e12, c.sim_tau_s * 1e12, c.err_pct);
  }
  for (auto& r : cml_results) {
    std::string path = fit::write_cml_fit_report(r, dir);
    if (!o.csv_dir.empty()) fit::write_cml_fit_csv(r, o.csv_dir + "/" + r.cell + ".csv");
    fmt::print("{}: peak f_T {:.1f} GHz at {:.3f} mA; report {}\n", r.cell, r.peak_ft_hz * 1e-9, r.peak_ic_a * 1e3, path);
    for (const fit::CmlArcFit* a : {&r.ckq, &r.dq})
      for (auto& m : a->models)
        if (m.available)
          fmt::print("  {} {}: unseen worst {:.2f} %, median {:.2f} % ({} points){}\n", fit::to_string(a->arc), m.name,
                     m.unseen.worst_pct, m.unseen.median_pct, m.unseen.n, &m == &a->models[0] ? " (calculator)" : "");
  }
  fmt::print("{} cell(s) in {:.0f} s wall with {} jobs, {} ngspice runs\n", results.size() + cml_results.size(), wall,
             ctx.jobs, ctx.engine->runs());
  if (results.size() > 1) {
    std::string path = fit::write_fit_summary(results, dir, wall, ctx.jobs, ctx.engine->runs(), corner.name);
    fmt::print("summary {}\n", path);
  }
  for (auto& r : results) fmt::print("{}\n", fit::result_line(r));
  for (auto& r : cml_results) fmt::print("{}\n", fit::cml_result_line(r));
  for (auto& r : results)
    if (!r.meets_bound) throw Error(3606, fmt::format("{}: no delay form meets the {} % bound on unseen region-M points",
                                                r.cell, fit::kBoundPct));
  for (auto& r : cml_results)
    if (!r.meets_bound)
      throw Error(3607, fmt::format("{}: the accurate bipolar model misses the {} % bound on unseen points", r.cell,
                              fit::kBoundPct));
}

}  // namespace ebcml::study
