#include "study/playback_cells.h"

#include <fmt/format.h>

#include "fit/fit_run.h"
#include "spice/pool.h"
#include "util/error.h"

namespace ebcml::study {

std::vector<fit::PlaybackResult> playback_cells(Context& ctx, const kit::Corner& corner, const cells::Catalog& cat,
                                                const std::vector<std::string>& names, const std::string& arc,
                                                const std::vector<double>& swings, const std::vector<double>& cls) {
  std::vector<fit::PlaybackResult> res(names.size());
  std::vector<std::function<void()>> jobs;
  for (size_t k = 0; k < names.size(); ++k)
    jobs.push_back([&, k] {
      const auto& cell = cat.cell(names[k]);
      res[k] = fit::playback(*ctx.engine, corner, cell, fit::fit_cell(*ctx.engine, corner, cell, arc), swings, cls);
    });
  auto rep = spice::run_pool(jobs, ctx.jobs, "playback");
  if (!rep.errors.empty()) throw Error::passed(rep.errors.front());
  return res;
}

void playback_report(Context& ctx, const PlaybackOptions& o) {
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto res = playback_cells(ctx, ctx.corner(o.corner), cat, o.cells, o.arc, o.swings, o.cls);
  double worst = 0, bound = 0;
  size_t n = 0;
  bool within = true;
  fmt::print("{:<14} {:<6} {:<22} {:>10} {:>6} {:>8} {:>12} {:>12} {:>8} {:>8}\n", "cell", "arc", "model", "Iss (uA)",
             "Vsw", "CL (fF)", "ngspice (ps)", "model (ps)", "err %", "bound %");
  for (auto& r : res) {
    for (auto& p : r.points)
      fmt::print("{:<14} {:<6} {:<22} {:>10.4g} {:>6.3f} {:>8.3g} {:>12.4f} {:>12.4f} {:>+8.2f} {:>8.2f}\n", r.cell,
                 r.arc, r.form, p.at.iss_a * 1e6, p.at.vswing_v, p.at.cl_f * 1e15, p.cell_tau_s * 1e12,
                 p.model_tau_s * 1e12, p.err_pct, r.bound_pct);
    worst = std::max(worst, r.worst_pct);
    bound = std::max(bound, r.bound_pct);
    within = within && fit::within_stated_bound(r);
    n += r.points.size();
  }
  fmt::print("RESULT playback_cells={} points={} playback_worst_pct={:.2f} bound_pct={:.2f} within_bound={}\n",
             res.size(), n, worst, bound, within ? "yes" : "no");
}

}  // namespace ebcml::study
