#include "sizing/npn_ft.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "deck/render.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::sizing {

NpnFt measure_npn_ft(spice::Engine& eng, const kit::Corner& corner, double vcb_v, std::vector<double> ie_a) {
  if (ie_a.empty())
    for (int k = 0; k < 24; ++k) ie_a.push_back(0.1e-3 * std::pow(80.0, k / 23.0));
  NpnFt r;
  r.vcb_v = vcb_v;
  r.f_hz = kFtFrequencyHz;
  spice::SweepSpec s;
  s.name = fmt::format("npn_ft_{}_vcb{}", corner.name, format_double(vcb_v));
  s.base_deck = deck::render_file(deck::decks_dir() + "/npn_ft.sp", {{"models", kit::model_lines(corner)}});
  s.body = deck::render_file(deck::decks_dir() + "/npn_ft_point.control", {{"f_hz", format_double(r.f_hz)}});
  s.columns = {{"ie", true, ie_a}, {"vcb", true, std::vector<double>(ie_a.size(), vcb_v)}};
  s.outputs = {"ft", "ic", "ib", "vbe", "vbc", "vs1", "gm", "cbe", "cbc", "cbep", "cbcp"};
  auto res = eng.sweep(s);
  for (size_t i = 0; i < ie_a.size(); ++i) {
    const auto& p = res.points[i];
    if (!p.ok) throw Error::passed(p.error);
    auto v = [&](const char* k) { return spice::point_value(p, k, s.name); };
    r.points.push_back({ie_a[i], v("ic"), v("ib"), v("vbe"), v("vbc"), v("vs1"), v("ft"), v("gm"), v("cbe"), v("cbc"),
                        v("cbep"), v("cbcp")});
  }
  std::sort(r.points.begin(), r.points.end(), [](auto& a, auto& b) { return a.ic_a < b.ic_a; });
  size_t k = 0;
  for (size_t i = 1; i < r.points.size(); ++i)
    if (r.points[i].ft_hz > r.points[k].ft_hz) k = i;
  if (k == 0 || k + 1 == r.points.size())
    throw Error(1603, fmt::format("{}: f_T peaks at the end of the current grid ({} A)", s.name, r.points[k].ic_a));
  // Parabola through (ln I_C, f_T) of the best point and its neighbours.
  double x0 = std::log(r.points[k - 1].ic_a), x1 = std::log(r.points[k].ic_a), x2 = std::log(r.points[k + 1].ic_a);
  double y0 = r.points[k - 1].ft_hz, y1 = r.points[k].ft_hz, y2 = r.points[k + 1].ft_hz;
  double d01 = (y1 - y0) / (x1 - x0), d12 = (y2 - y1) / (x2 - x1), a = (d12 - d01) / (x2 - x0);
  double b = d01 - a * (x0 + x1);
  double xm = -b / (2 * a);
  r.peak_ic_a = std::exp(xm);
  r.peak_ft_hz = y1 + d01 * (xm - x1) + a * (xm - x0) * (xm - x1);
  return r;
}

}  // namespace ebcml::sizing
