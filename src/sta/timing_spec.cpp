#include "sta/timing_spec.h"

#include <set>

#include <fmt/format.h>

#include "deck/render.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "util/error.h"
#include "util/yaml.h"

namespace ebcml::sta {

namespace {

YAML::Node section(const YAML::Node& n, const char* key, const std::string& where) {
  if (!n[key] || !n[key].IsMap()) throw Error(2621, fmt::format("{}: no '{}' map", where, key));
  return n[key];
}

// A number that must be positive (a period, a factor, a length); `zero_ok` for a load or a delay.
double number(const YAML::Node& n, const char* key, const std::string& where, const defaults::Magnitude& m,
              bool zero_ok = false) {
  const double v = yaml_number(n, key, where, m);
  if (v < 0 || (v == 0 && !zero_ok))
    throw Error(2622, fmt::format("{}: '{}' must be {}, is {}", where, key, zero_ok ? "zero or more" : "positive", v));
  return v;
}

SdcSpec read_sdc(const YAML::Node& n, const std::string& where, bool design) {
  SdcSpec s;
  s.period_lo_s = number(n, "period_lo_ps", where, defaults::kTime_ps) * 1e-12;
  s.period_hi_s = number(n, "period_hi_ps", where, defaults::kTime_ps) * 1e-12;
  if (s.period_lo_s >= s.period_hi_s)
    throw Error(2623, fmt::format("{}: period_lo_ps must lie below period_hi_ps", where));
  s.period_resolution_s = number(n, "period_resolution_ps", where, defaults::kTime_ps) * 1e-12;
  s.clock_transition_s = number(n, "clock_transition_ps", where, defaults::kTime_ps) * 1e-12;
  s.output_load_f = number(n, "output_load_ff", where, defaults::kCap_fF, true) * 1e-15;
  if (!design) return s;
  s.report_period_factor = number(n, "report_period_factor", where, defaults::kRatio);
  if (s.report_period_factor < 1)
    throw Error(2624, fmt::format("{}: report_period_factor must be 1 or more (a period that passes)", where));
  s.input_transition_s = number(n, "input_transition_ps", where, defaults::kTime_ps) * 1e-12;
  s.input_delay_s = number(n, "input_delay_ps", where, defaults::kTime_ps, true) * 1e-12;
  // Only "none" is built: an output is read at the next capturing edge, like a register's D.
  if (yaml_string(n, "output_delay", where) != "none")
    throw Error(2625, fmt::format("{}: output_delay must be 'none' (set_output_delay is not built)", where));
  return s;
}

}  // namespace

WireRc TimingSpec::rc(const std::string& corner) const {
  auto it = corner_rc.find(corner);
  if (it == corner_rc.end()) throw Error(2626, fmt::format("{}: corner_rc: no RC corner for corner {}", path, corner));
  const RcCorner& k = rc_corners.at(it->second);  // checked on load
  WireRc w;
  w.rc_corner = it->second;
  w.r_per_um_ohm = layer.r_per_um_ohm() * k.r_scale;
  w.c_per_um_f = layer.c_per_um_f() * k.c_scale;
  w.via_ohm = via.cut_ohm * k.r_scale;
  w.vias_per_branch = vias_per_branch;
  return w;
}

double TimingSpec::divider_length(const std::string& net) const {
  auto it = divider_length_um.find(net);
  if (it == divider_length_um.end()) throw Error(2627, fmt::format("{}: wires: divider_length_um has no net {}", path, net));
  return it->second;
}

TimingSpec load_timing_spec(const std::string& path, const std::string& kit_root, const std::vector<std::string>& corners) {
  YAML::Node root = load_yaml(path, "timing spec");
  TimingSpec t;
  t.path = path;
  auto sdc = section(root, "sdc", path);
  t.design = read_sdc(section(sdc, "design", path + ": sdc"), path + ": sdc: design", true);
  t.divider = read_sdc(section(sdc, "divider", path + ": sdc"), path + ": sdc: divider", false);

  auto der = section(root, "derates", path);
  t.derate_early = number(der, "early", path + ": derates", defaults::kRatio);
  t.derate_late = number(der, "late", path + ": derates", defaults::kRatio);

  auto lim = section(root, "liberty_limits", path);
  const char* kLower = "lower_capacitance_to_max_transition";
  const std::string lower = yaml_string(lim, kLower, path + ": liberty_limits");
  if (lower != "true" && lower != "false")
    throw Error(2628, fmt::format("{}: liberty_limits: {} must be true or false", path, kLower));
  t.lower_capacitance_to_max_transition = lower == "true";

  const std::string w_where = path + ": wires";
  auto w = section(root, "wires", path);
  t.lef_path = kit_root + "/" + yaml_string(w, "lef", w_where);
  const auto layers = kit::read_tech_lef(t.lef_path);
  auto layer = [&](const char* key, bool routing) {
    const std::string name = yaml_string(w, key, w_where);
    if (!layers.count(name))
      throw Error(2632, fmt::format("{}: {} '{}': no LAYER {} in {}", w_where, key, name, name, t.lef_path));
    return kit::lef_layer(layers, name, routing, t.lef_path);
  };
  t.layer = layer("layer", true);
  t.via = layer("via", false);
  const double vias = number(w, "vias_per_branch", w_where, defaults::kRatio, true);
  if (vias != static_cast<int>(vias)) throw Error(2629, fmt::format("{}: vias_per_branch must be a whole number", w_where));
  t.vias_per_branch = static_cast<int>(vias);
  auto d = section(w, "design", w_where);
  t.trunk_length_um = number(d, "trunk_length_um", w_where + ": design", defaults::kLength_um, true);
  t.length_per_load_um = number(d, "length_per_load_um", w_where + ": design", defaults::kLength_um);
  auto dl = section(w, "divider_length_um", w_where);
  for (const auto& kv : dl) {
    const std::string net = kv.first.as<std::string>();
    t.divider_length_um[net] = number(dl, net.c_str(), w_where + ": divider_length_um", defaults::kLength_um);
  }

  auto rcs = section(root, "rc_corners", path);
  for (const auto& kv : rcs) {
    const std::string name = kv.first.as<std::string>();
    const std::string where = path + ": rc_corners: " + name;
    t.rc_corners[name] = {number(kv.second, "r_scale", where, defaults::kRatio),
                          number(kv.second, "c_scale", where, defaults::kRatio)};
  }
  auto pairs = section(root, "corner_rc", path);
  for (const auto& kv : pairs) {
    const std::string corner = kv.first.as<std::string>(), rc = kv.second.as<std::string>();
    if (!t.rc_corners.count(rc))
      throw Error(2630, fmt::format("{}: corner_rc: corner {} pairs with '{}', which rc_corners does not define", path, corner, rc));
    t.corner_rc[corner] = rc;
  }
  for (auto& c : corners)
    if (!t.corner_rc.count(c)) throw Error(2631, fmt::format("{}: corner_rc: no RC corner for corner {}", path, c));
  return t;
}

std::map<std::string, std::string> TimingSpec::tcl_env(const SdcSpec& s) const {
  auto ps = [](double t_s) { return fmt::format("{:.4f}", t_s * 1e12); };
  std::map<std::string, std::string> env = {{"EBCML_PERIOD_LO_PS", ps(s.period_lo_s)},
                                            {"EBCML_PERIOD_HI_PS", ps(s.period_hi_s)},
                                            {"EBCML_PERIOD_RES_PS", ps(s.period_resolution_s)},
                                            {"EBCML_TCK_PS", ps(s.clock_transition_s)},
                                            {"EBCML_COUT_FF", fmt::format("{:.4f}", s.output_load_f * 1e15)},
                                            {"EBCML_DERATE_EARLY", fmt::format("{:.6g}", derate_early)},
                                            {"EBCML_DERATE_LATE", fmt::format("{:.6g}", derate_late)},
                                            {"EBCML_REPORT_FACTOR", fmt::format("{:.6g}", s.report_period_factor)},
                                            {"EBCML_TIN_PS", ps(s.input_transition_s)},
                                            {"EBCML_DIN_PS", ps(s.input_delay_s)}};
  return env;
}

std::string default_timing_spec_path() { return deck::project_dir() + "/spec/timing.yaml"; }

const TimingSpec& project_timing_spec() {
  static const TimingSpec spec = [] {
    std::vector<std::string> names;
    for (auto& c : kit::load_corners(deck::project_dir() + "/corners.yaml")) names.push_back(c.name);
    return load_timing_spec(default_timing_spec_path(), kit::find_kit().root, names);
  }();
  return spec;
}

}  // namespace ebcml::sta
