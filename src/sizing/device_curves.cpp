#include "sizing/device_curves.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "deck/render.h"
#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::sizing {

namespace {

std::vector<double> log_space(double a, double b, int n) {
  std::vector<double> v;
  for (int i = 0; i < n; ++i) v.push_back(a * std::pow(b / a, static_cast<double>(i) / (n - 1)));
  return v;
}

std::string level_name(double g) { return fmt::format("id_g{:02d}", static_cast<int>(std::lround(g))); }

}  // namespace

double loglog_interp(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (x.size() < 2 || x.size() != y.size()) throw Error(1601, "loglog_interp: need two or more points");
  size_t i = 1;
  while (i + 1 < x.size() && x[i] < at) ++i;
  double lx0 = std::log(x[i - 1]), lx1 = std::log(x[i]), ly0 = std::log(y[i - 1]), ly1 = std::log(y[i]);
  double t = (std::log(at) - lx0) / (lx1 - lx0);
  return std::exp(ly0 + t * (ly1 - ly0));
}

double DeviceCurves::nmos_current(double w, double gmid) const {
  // Current at this gm/Id for every measured width, then across widths.
  std::vector<double> ids;
  for (size_t k = 0; k < nmos_w.size(); ++k) ids.push_back(loglog_interp(gmid_levels, nmos_id[k], gmid));
  return loglog_interp(nmos_w, ids, w);
}

double DeviceCurves::nmos_width_for(double id, double gmid) const {
  std::vector<double> ids;
  for (double w : nmos_w) ids.push_back(nmos_current(w, gmid));
  // Narrow-width effects make the current at a given gm/Id non-monotonic in W near W_min: take the
  // narrowest width that carries id. Below the narrowest device's current the pair is minimum
  // width (region L, eq. 7.23a); above the widest, current scales with W.
  if (id <= ids.front()) return kWmin;
  for (size_t k = 1; k < ids.size(); ++k) {
    if (ids[k] >= id) {
      double t = std::log(id / ids[k - 1]) / std::log(ids[k] / ids[k - 1]);
      return std::max(kWmin, std::exp(std::log(nmos_w[k - 1]) + t * std::log(nmos_w[k] / nmos_w[k - 1])));
    }
  }
  return nmos_w.back() * id / ids.back();
}

double DeviceCurves::i_high_pmos() const { return loglog_interp(pmos_w, pmos_i_w, kWmin); }

double DeviceCurves::pmos_current(double w, double l) const {
  if (std::abs(w - kWmin) < 1e-12) return loglog_interp(pmos_l, pmos_i_l, l);
  return loglog_interp(pmos_w, pmos_i_w, w);
}

std::pair<double, double> DeviceCurves::pmos_size_for(double i) const {
  if (i <= i_high_pmos()) {
    // Current falls with L: interpolate L over ascending current.
    std::vector<double> i_rev(pmos_i_l.rbegin(), pmos_i_l.rend()), l_rev(pmos_l.rbegin(), pmos_l.rend());
    return {kWmin, std::max(kLmin, loglog_interp(i_rev, l_rev, i))};
  }
  return {std::max(kWmin, loglog_interp(pmos_i_w, pmos_w, i)), kLmin};
}

double DeviceCurves::rppd_length_for(double i) const {
  std::vector<double> i_rev(rppd_i.rbegin(), rppd_i.rend()), l_rev(rppd_l.rbegin(), rppd_l.rend());
  return loglog_interp(i_rev, l_rev, i);
}

DeviceCurves measure_curves(spice::Engine& eng, const kit::Corner& corner, double vswing_v) {
  DeviceCurves c;
  c.vswing_v = vswing_v;
  // Weak-inversion gm/Id is 1/(n kT/q): the top level (24/V, below the ~29/V measured at 25 C) scales
  // with 1/T, or the level is never reached at 125 C (max ~22/V) and its measurement fails.
  const double top = 24.0 * std::min(1.0, 298.15 / (corner.temp_c + 273.15));
  for (int g = 6; g <= top; g += 2) c.gmid_levels.push_back(g);
  const int n = 12;
  c.nmos_w = log_space(kWmin, 100e-6, n);
  c.pmos_l = log_space(kLmin, 10e-6, n);
  c.pmos_w = log_space(kWmin, 100e-6, n);
  c.rppd_l = log_space(kRppdLmin, 400e-6, n);

  std::string meas;
  for (double g : c.gmid_levels)
    meas += fmt::format("meas dc {} find idn when gmid={} fall=1\n", level_name(g), g);
  spice::SweepSpec spec;
  spec.name = "curves_" + corner.name;
  spec.base_deck = deck::render_file(deck::decks_dir() + "/curves.sp", kit::corner_vars(corner));
  spec.body = deck::render_file(deck::decks_dir() + "/curves_point.control", {{"gmid_meas", meas}});
  spec.columns = {{"w_n", true, {}}, {"w_p", true, {}}, {"l_p", true, {}}, {"l_r", true, {}}, {"vsw", true, {}}};
  // Points 0..n-1 walk the PMOS length at Wmin, n..2n-1 its width at Lmin; NMOS width and rppd
  // length take the same index in both halves.
  for (int half = 0; half < 2; ++half) {
    for (int k = 0; k < n; ++k) {
      spec.columns[0].values.push_back(c.nmos_w[k]);
      spec.columns[1].values.push_back(half == 0 ? kWmin : c.pmos_w[k]);
      spec.columns[2].values.push_back(half == 0 ? c.pmos_l[k] : kLmin);
      spec.columns[3].values.push_back(c.rppd_l[k]);
      spec.columns[4].values.push_back(vswing_v);
    }
  }
  spec.outputs = {"gmid_max", "i_p", "i_r"};
  for (double g : c.gmid_levels) spec.outputs.push_back(level_name(g));
  auto r = eng.sweep(spec);
  for (auto& p : r.points)
    if (!p.ok) throw Error::passed(p.error);
  c.nmos_id.resize(n);
  for (int k = 0; k < n; ++k) {
    const auto& v = r.points[k].values;
    c.nmos_gmid_max.push_back(v.at("gmid_max"));
    for (double g : c.gmid_levels) c.nmos_id[k].push_back(v.at(level_name(g)));
    c.pmos_i_l.push_back(v.at("i_p"));
    c.pmos_i_w.push_back(r.points[n + k].values.at("i_p"));
    c.rppd_i.push_back(v.at("i_r"));
  }
  return c;
}

}  // namespace ebcml::sizing
