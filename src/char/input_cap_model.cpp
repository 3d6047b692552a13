#include "char/input_cap_model.h"

#include <fmt/format.h>

#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

std::optional<GateArea> pin_gate_area(const cells::Cell& cell, const std::string& pin) {
  const std::string node = to_lower(pin + "_P");
  GateArea g;
  for (auto& [line_no, l] : cells::logical_lines(cell.netlist)) {
    auto t = split_ws(l);
    // Xname d g s b sg13_lv_nmos w=.. l=.. ng=..
    if (t.size() < 6 || (t[0][0] != 'X' && t[0][0] != 'x') || to_lower(t[5]) != "sg13_lv_nmos") continue;
    if (to_lower(t[2]) != node) continue;
    double w = 0, len = 0;
    for (size_t i = 6; i < t.size(); ++i) {
      auto eq = t[i].find('=');
      if (eq == std::string::npos) continue;
      std::string k = to_lower(t[i].substr(0, eq));
      if (k == "w") w = cells::param_value(cell, t[i].substr(eq + 1), t[0]);
      if (k == "l") len = cells::param_value(cell, t[i].substr(eq + 1), t[0]);
    }
    if (!(w > 0 && len > 0)) throw Error(2223, fmt::format("{}: device {} has no w/l", cell.netlist, t[0]));
    ++g.gates;
    g.wl_m2 += w * len;
  }
  if (g.gates == 0) return std::nullopt;
  return g;
}

double measure_cox_f_per_m2(spice::Engine& eng, const kit::Corner& corner) {
  const std::string tpl = deck::decks_dir() + "/gate_cox.sp";
  auto m = eng.measure(deck::render_file(tpl, kit::corner_vars(corner)), "gate_cox");
  auto it = m.find("cox_f_per_m2");
  if (it == m.end() || !(it->second > 0)) throw Error(2224, fmt::format("{}: no positive cox_f_per_m2 printed", tpl));
  return it->second;
}

}  // namespace ebcml::chr
