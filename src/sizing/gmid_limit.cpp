#include "sizing/gmid_limit.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "deck/render.h"
#include "kit/corner_vars.h"
#include "util/error.h"

namespace ebcml::sizing {

double GmIdLimit::av_max() const {
  double g = 0;
  for (auto& w : widths) g = std::max(g, w.gmid_max);
  return g * vswing_v / 4.0;  // eq. 2.44 with R_D = Vswing/(2 Iss), eq. 7.15
}

GmIdLimit measure_gmid_limit(spice::Engine& eng, const kit::Corner& corner, double vswing_v,
                             const std::vector<double>& av) {
  if (av.size() != 3) throw Error(1602, "measure_gmid_limit: three gains expected");
  GmIdLimit r;
  r.vswing_v = vswing_v;
  r.av = av;
  // One finger each (the sizer's layout), from the minimum width up to the widths a gain of 4 needs.
  const std::vector<double> w = {0.15e-6, 1e-6, 10e-6, 100e-6, 300e-6};
  spice::SweepSpec s;
  s.name = "gmid_limit_" + corner.name;
  s.base_deck = deck::render_file(deck::decks_dir() + "/gmid_limit.sp", kit::corner_vars(corner));
  s.body = deck::render_file(deck::decks_dir() + "/gmid_limit_point.control", {});
  s.columns = {{"w_n", true, {}}, {"g_a", false, {}}, {"g_b", false, {}}, {"g_c", false, {}}};
  for (double x : w) {
    s.columns[0].values.push_back(x);
    for (int k = 0; k < 3; ++k) s.columns[1 + k].values.push_back(4.0 * av[k] / vswing_v);
  }
  s.outputs = {"gmid_max", "dens_lo", "dens_hi", "dens_a", "dens_b", "dens_c"};
  auto res = eng.sweep(s);
  for (size_t i = 0; i < w.size(); ++i) {
    const auto& p = res.points[i];
    if (!p.ok) throw Error::passed(p.error);
    GmIdWidth g;
    g.w_m = w[i];
    g.gmid_max = p.values.at("gmid_max");
    g.dens_lo = p.values.at("dens_lo");
    g.dens_hi = p.values.at("dens_hi");
    g.dens_for_av = {p.values.at("dens_a"), p.values.at("dens_b"), p.values.at("dens_c")};
    r.widths.push_back(g);
  }
  return r;
}

}  // namespace ebcml::sizing
