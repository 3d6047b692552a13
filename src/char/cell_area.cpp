#include "char/cell_area.h"

#include <map>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

double device_area_um2(const cells::Cell& cell) {
  // npn13G2 defaults of the kit's model card (sg13g2_hbt_mod.lib: le=0.96u we=0.12u per emitter).
  constexpr double kNpnLe = 0.96e-6, kNpnWe = 0.12e-6;
  double area = 0;
  for (auto& [line_no, l] : cells::logical_lines(cell.netlist)) {
    auto t = split_ws(l);
    if (t.empty() || (t[0][0] != 'X' && t[0][0] != 'x') || t.size() < 5) continue;
    std::map<std::string, std::string> p;
    std::string model;
    for (size_t i = 1; i < t.size(); ++i) {
      auto eq = t[i].find('=');
      if (eq == std::string::npos) model = to_lower(t[i]);  // the last bare token is the model
      else p[to_lower(t[i].substr(0, eq))] = t[i].substr(eq + 1);
    }
    auto get = [&](const char* k, double dflt) { return p.count(k) ? cells::param_value(cell, p[k], t[0]) : dflt; };
    if (model == "sg13_lv_nmos" || model == "sg13_lv_pmos" || model == "rppd") area += get("w", 0) * get("l", 0);
    else if (model == "npn13g2") area += get("nx", 1) * kNpnLe * kNpnWe;
    else throw Error(2206, fmt::format("{}: device {}: model '{}' has no area rule", cell.netlist, t[0], model));
  }
  if (!(area > 0)) throw Error(2207, fmt::format("{}: no device area", cell.netlist));
  return area * 1e12;
}

}  // namespace ebcml::chr
