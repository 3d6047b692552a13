#include "fit/playback.h"

#include <cmath>

#include <fmt/format.h>

#include "deck/deck_hash.h"
#include "deck/render.h"
#include "fit/delay_calculator.h"
#include "sizing/sizer.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::fit {

void check_element_delay(const std::string& deck, double element_tau_s, double model_tau_s, double iss_a) {
  if (!(std::abs(element_tau_s / model_tau_s - 1) <= kElementAgreeRel))  // gate: playback.element_delay
    throw Error(1814, fmt::format("{}: played-back delay {} s differs from the model's {} s at Iss={} A", deck,
                                  element_tau_s, model_tau_s, iss_a));
}

bool within_stated_bound(const PlaybackResult& r) {
  return r.worst_pct <= r.bound_pct;  // gate: playback.stated_bound
}

PlaybackResult playback(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell, const FitResult& fit,
                        const std::vector<double>& swings_in, const std::vector<double>& cls_in) {
  const auto& f = fit.forms.at(static_cast<size_t>(fit.calculator));
  PlaybackResult res;
  res.cell = cell.name;
  res.arc = arc_name(fit.arc);
  res.form = f.form.name();
  res.bound_pct = fit.bound_pct;
  std::string text = deck::render_file(deck::decks_dir() + "/delay_model.sp", {{"cell", cell.name}, {"form", res.form}});
  std::string file = fmt::format("{}/playback/{}-{}.sp", spice::work_root_default(), cell.name,
                                 deck::text_hash(text).substr(0, 12));
  write_file_atomic(file, text);

  // Unseen points: Iss at fractions of region M's log span that no grid point sits on, CL values
  // not in the grid.
  const std::vector<double> swings = swings_in.empty() ? fit.swings : swings_in;
  std::vector<double> cls = cls_in;
  if (cls.empty())
    for (double c : defaults::kPlaybackLoads_ff) cls.push_back(c * 1e-15);
  for (double v : swings)
    for (double cl : cls) check_fitted_axes(cell, {0, v, cl});
  std::vector<std::pair<double, double>> lims;
  if (swings_in.empty()) {
    lims = fit.limits;
  } else {
    for (auto& l : sizing::Sizer(eng, corner, cell).limits(swings, fit.av)) lims.push_back({l.i_low_a, l.i_high_a});
  }
  std::vector<GridPoint> g;
  for (size_t s = 0; s < swings.size(); ++s) {
    const double lo = lims[s].first, hi = lims[s].second;
    for (double frac : {0.2, 0.45, 0.7, 0.9})
      for (double cl : cls) g.push_back({lo * std::pow(hi / lo, frac), swings[s], cl});
  }
  PlaybackModel model{file, [&](const DelayPoint& p) { return calculator_tau_s(fit, p.at, p.w_n_m); }};
  DelayOptions opt;
  opt.model = &model;
  if (fit.arc.input != delay_arc(cell).input) opt.arc = fit.arc;  // as fit_cell measured it
  auto pts = measure_delays(eng, corner, cell, g, fit.av, opt);
  for (size_t k = 0; k < pts.size(); ++k) {
    PlaybackPoint p{g[k], pts[k].w_n_m, pts[k].tau_s, calculator_tau_s(fit, g[k], pts[k].w_n_m), pts[k].model_tau_s, 0};
    p.err_pct = 100 * (p.model_tau_s - p.cell_tau_s) / p.cell_tau_s;
    check_element_delay(file, p.element_tau_s, p.model_tau_s, g[k].iss_a);
    res.worst_pct = std::max(res.worst_pct, std::abs(p.err_pct));
    res.points.push_back(p);
  }
  return res;
}

}  // namespace ebcml::fit
