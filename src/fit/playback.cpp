#include "fit/playback.h"

#include <cmath>
#include <filesystem>

#include <fmt/format.h>

#include "deck/deck_hash.h"
#include "deck/render.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::fit {

PlaybackResult playback(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell, const FitResult& fit) {
  const auto& f = fit.forms.at(static_cast<size_t>(fit.calculator));
  PlaybackResult res;
  res.cell = cell.name;
  res.form = f.form.name();
  std::string text = deck::render_file(deck::decks_dir() + "/delay_model.sp",
                                       {{"cell", cell.name}, {"form", res.form}, {"td", spice_expression(f.model)}});
  std::string file = fmt::format("{}/playback/{}-{}.sp", spice::work_root_default(), cell.name,
                                 deck::text_hash(text).substr(0, 12));
  write_file_atomic(file, text);

  // Unseen points: Iss at fractions of region M's log span that no grid point sits on, CL values
  // not in the grid.
  std::vector<GridPoint> g;
  for (size_t s = 0; s < fit.swings.size(); ++s) {
    double lo = fit.limits[s].first, hi = fit.limits[s].second;
    if (cell.bipolar()) lo = 0.1e-3, hi = 2.5e-3;
    for (double frac : {0.2, 0.45, 0.7, 0.9})
      for (double cl : {3e-15, 25e-15}) g.push_back({lo * std::pow(hi / lo, frac), fit.swings[s], cl});
  }
  auto pts = measure_delays(eng, corner, cell, g, fit.av, file);
  for (size_t k = 0; k < pts.size(); ++k) {
    PlaybackPoint p{g[k], pts[k].w_n_m, pts[k].tau_s, pts[k].model_tau_s, 0};
    p.err_pct = 100 * (p.model_tau_s - p.cell_tau_s) / p.cell_tau_s;
    // The element must carry the model's own number: a mismatch is a playback fault, not an error
    // of the model.
    double expect = f.model.tau({g[k].iss_a, g[k].vswing_v, g[k].cl_f, pts[k].w_n_m, 0});
    if (std::abs(p.model_tau_s / expect - 1) > 0.005)
      throw Error(fmt::format("{}: played-back delay {} s differs from the model's {} s at Iss={} A", file,
                              p.model_tau_s, expect, g[k].iss_a));
    res.worst_pct = std::max(res.worst_pct, std::abs(p.err_pct));
    res.points.push_back(p);
  }
  return res;
}

}  // namespace ebcml::fit
