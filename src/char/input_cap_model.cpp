#include "char/input_cap_model.h"

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

// A device parameter value: a number, or {name} / name of a subckt default.
double param_value(const cells::Cell& cell, const std::string& text, const std::string& where) {
  std::string t = text;
  if (!t.empty() && (t.front() == '{' || t.front() == '\'')) t = t.substr(1, t.size() - 2);
  if (auto v = parse_number(t)) return *v;
  auto it = cell.default_params.find(to_lower(trim(t)));
  if (it == cell.default_params.end())
    throw Error(fmt::format("{}: {}: parameter value '{}' is neither a number nor a subckt default", cell.netlist,
                            where, text));
  return it->second;
}

}  // namespace

std::optional<GateArea> pin_gate_area(const cells::Cell& cell, const std::string& pin) {
  const std::string node = to_lower(pin + "_P");
  GateArea g;
  std::vector<std::string> logical;
  for (auto& line : split_lines(read_file(cell.netlist))) {
    std::string l = trim(line);
    if (l.empty() || l[0] == '*') continue;
    if (l[0] == '+') {
      if (!logical.empty()) logical.back() += " " + l.substr(1);
    } else {
      logical.push_back(l);
    }
  }
  for (auto& l : logical) {
    auto t = split_ws(l);
    // Xname d g s b sg13_lv_nmos w=.. l=.. ng=..
    if (t.size() < 6 || (t[0][0] != 'X' && t[0][0] != 'x') || to_lower(t[5]) != "sg13_lv_nmos") continue;
    if (to_lower(t[2]) != node) continue;
    double w = 0, len = 0;
    for (size_t i = 6; i < t.size(); ++i) {
      auto eq = t[i].find('=');
      if (eq == std::string::npos) continue;
      std::string k = to_lower(t[i].substr(0, eq));
      if (k == "w") w = param_value(cell, t[i].substr(eq + 1), t[0]);
      if (k == "l") len = param_value(cell, t[i].substr(eq + 1), t[0]);
    }
    if (!(w > 0 && len > 0)) throw Error(fmt::format("{}: device {} has no w/l", cell.netlist, t[0]));
    ++g.gates;
    g.wl_m2 += w * len;
  }
  if (g.gates == 0) return std::nullopt;
  return g;
}

double measure_cox_f_per_m2(spice::Engine& eng, const deck::Vars& corner_vars) {
  const std::string tpl = deck::decks_dir() + "/gate_cox.sp";
  auto m = eng.measure(deck::render_file(tpl, corner_vars), "gate_cox");
  auto it = m.find("cox_f_per_m2");
  if (it == m.end() || !(it->second > 0)) throw Error(fmt::format("{}: no positive cox_f_per_m2 printed", tpl));
  return it->second;
}

}  // namespace ebcml::chr
