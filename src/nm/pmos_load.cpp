#include "nm/pmos_load.h"

#include <algorithm>

#include <fmt/format.h>

#include "deck/render.h"
#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::nm {

namespace {
constexpr int kPoints = 501;  // 1 mV apart over 0.5 V: slopes are read over a few of them
}

double LoadCurve::drop_at(double i_a) const {
  if (current_a.size() < 2 || i_a < current_a.front() || i_a > current_a.back())
    throw Error(2025, fmt::format("pmos_load_iv.sp: current {} A outside the measured load curve", i_a));
  auto it = std::upper_bound(current_a.begin(), current_a.end(), i_a);
  size_t k = std::min<size_t>(static_cast<size_t>(it - current_a.begin()), current_a.size() - 1);
  const double f = (i_a - current_a[k - 1]) / (current_a[k] - current_a[k - 1]);
  return drop_v[k - 1] + f * (drop_v[k] - drop_v[k - 1]);
}

LoadCurve measure_pmos_load(spice::Engine& eng, const kit::Corner& corner, const std::map<std::string, double>& params,
                            double v_max_v) {
  for (const char* k : {"w_p", "l_p", "ng_p"})
    if (!params.count(k)) throw Error(2026, fmt::format("pmos_load_iv.sp: the cell's sizes give no '{}'", k));
  const double step = v_max_v / (kPoints - 1);
  std::string meas;
  for (int k = 0; k < kPoints; ++k)
    meas += fmt::format("meas dc i{} find i_load at={}\n", k, format_double(k * step));
  deck::Vars v = kit::corner_vars(corner);
  v.insert({{"w_p", format_double(params.at("w_p"))},
            {"l_p", format_double(params.at("l_p"))},
            {"ng_p", format_double(params.at("ng_p"))},
            {"points", std::to_string(kPoints)},
            {"v_max", format_double(v_max_v)},
            {"v_step", format_double(step)},
            {"meas", meas}});
  const std::string name = fmt::format("pmos_load_iv[{}]", corner.name);
  auto m = eng.measure(deck::render_file(deck::decks_dir() + "/pmos_load_iv.sp", v), name);
  LoadCurve c;
  for (int k = 0; k < kPoints; ++k) {
    auto it = m.find(fmt::format("i{}", k));
    if (it == m.end()) throw Error(2027, fmt::format("pmos_load_iv.sp ({}): ran, but printed no 'i{}'", name, k));
    // i(VDROP) flows from vs into d through the source: the load current, positive.
    c.drop_v.push_back(k * step);
    c.current_a.push_back(std::abs(it->second));
  }
  for (size_t k = 1; k < c.current_a.size(); ++k)
    if (!(c.current_a[k] > c.current_a[k - 1]))
      throw Error(2028, fmt::format("pmos_load_iv.sp ({}): load current not rising with the drop at {} V", name, c.drop_v[k]));
  return c;
}

}  // namespace ebcml::nm
