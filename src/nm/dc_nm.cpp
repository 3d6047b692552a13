#include "nm/dc_nm.h"

#include <algorithm>
#include <filesystem>
#include <set>

#include <fmt/format.h>

#include "deck/render.h"
#include "deck/spice_line.h"
#include "kit/corner_vars.h"
#include "nm/noise_margin.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::nm {

const char* to_string(Device d) { return d == Device::bipolar ? "bipolar" : "mos"; }
const char* to_string(DcMode m) { return m == DcMode::single_ended ? "single-ended" : "differential"; }

DcNmSpec default_dc_spec(Device d) {
  DcNmSpec s;
  s.device = d;
  if (d == Device::bipolar) {
    s.supply_port = "VCC";
    s.iss_a = 1e-3;
    // From ~0.3 mA at 25 °C up to above 1 mA at -40 °C (V_BE ≈ 1 V plus the tail emitter
    // resistor's drop); the bias search itself must keep the tail below vce_max = 1.6 V, which a
    // start at 0.9 V (almost no current, no drop on the emitter resistor) does not at 125 °C.
    s.bias_lo_v = 1.0;
    s.bias_hi_v = 1.6;
    s.vcm_drop_v = 0.15;
    // ±0.3 V differential is ±4.4·(2·V_T) at 125 °C: switched to within 0.03 % at the ends.
    // ±0.25 V single-ended is 7.3·V_T at 125 °C (0.07 %) and keeps the input at most 0.1 V above
    // VCC, so the on transistor stays out of saturation (V_BC < 0.5 V, book eq. 2.15).
    s.range_v = 0.3;
    s.range_se_v = 0.25;
    s.step_v = 0.5e-3;
  } else {
    s.supply_port = "VDD";
    s.iss_a = 0.25e-3;
    s.bias_lo_v = 0.3;
    s.bias_hi_v = 1.0;
    s.vcm_drop_v = 0.2;
    // Differential ±0.5 V moves each gate by ±0.25 V; single-ended ±0.3 V: no gate goes above
    // VDD + 0.1 V (1.3 V, inside the 1.32 V of the +10 % corners).
    s.range_v = 0.5;
    s.range_se_v = 0.3;
    s.step_v = 1e-3;
  }
  return s;
}

namespace {

std::string upper(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

// The port list of `.subckt name ...` in the netlist (continuation lines joined), or an Error
// naming the file.
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& subckt) {
  auto lines = split_lines(read_file(netlist));
  for (size_t i = 0; i < lines.size(); ++i) {
    auto toks = split_ws(lines[i]);
    if (toks.size() < 2 || to_lower(toks[0]) != ".subckt" || to_lower(toks[1]) != to_lower(subckt)) continue;
    std::vector<std::string> ports;
    std::vector<std::string> all(toks.begin() + 2, toks.end());
    for (size_t j = i + 1; j < lines.size(); ++j) {
      std::string t = trim(lines[j]);
      if (t.empty() || t[0] != '+') break;
      auto more = split_ws(t.substr(1));
      all.insert(all.end(), more.begin(), more.end());
    }
    for (auto& t : all) {
      if (t.find('=') != std::string::npos || to_lower(t) == "params:") break;
      ports.push_back(upper(t));
    }
    return ports;
  }
  throw Error(2003, fmt::format("{}: no .subckt {}", netlist, subckt));
}

const cells::PinSpec& find_pin(const cells::CellSpec& c, const std::string& name) {
  for (auto& p : c.pins)
    if (p.name == name) return p;
  throw Error(2004, fmt::format("{}: cell {} has no pin {}", c.netlist, c.name, name));
}

double supply_at_corner(const std::string& port, double cell_v, const kit::Corner& corner) {
  if (upper(port) == "VDD") return corner.vdd_v;
  if (upper(port) == "VCC") return corner.vcc_v;
  return cell_v;
}

}  // namespace

DcNmResult measure_dc_nm(spice::Engine& engine, const kit::Corner& corner, const DcNmSpec& spec, DcMode mode) {
  const auto& cell = spec.cell;
  if (!std::filesystem::exists(cell.netlist)) throw Error(2005, fmt::format("{}: cannot open (cell {})", cell.netlist, cell.name));
  const auto ports = subckt_ports(cell.netlist, cell.subckt);
  std::vector<std::string> want;
  for (auto& p : cell.ports) want.push_back(upper(p));
  if (ports != want)
    throw Error(2006, fmt::format("{}: .subckt {} ports '{}' differ from the cell's '{}'", cell.netlist, cell.subckt,
                            fmt::join(ports, " "), fmt::join(want, " ")));
  const auto& in = find_pin(cell, spec.in_pin);
  const auto& out = find_pin(cell, spec.out_pin);
  if (!in.differential || !out.differential || !in.input || out.input)
    throw Error(2007, fmt::format("{}: cell {}: {} must be a differential input and {} a differential output", cell.netlist,
                            cell.name, spec.in_pin, spec.out_pin));
  auto fn = cell.functions.find(spec.out_pin);
  if (fn == cell.functions.end())
    throw Error(2008, fmt::format("{}: cell {}: no function for output {}", cell.netlist, cell.name, spec.out_pin));
  const std::string f = trim(fn->second);
  bool inverting;
  if (f == spec.in_pin) {
    inverting = false;
  } else if (f == "!" + spec.in_pin || f == "!(" + spec.in_pin + ")") {
    inverting = true;
  } else {
    throw Error(2009, fmt::format("{}: cell {}: function '{}' of {} is not a buffer or inverter of {}", cell.netlist,
                            cell.name, f, spec.out_pin, spec.in_pin));
  }
  // The output that falls when the input rises: the buffer's Z_N, the inverter's Z_P.
  const std::string out_inv = to_lower(inverting ? out.node_p : out.node_n);
  const std::string out_other = to_lower(inverting ? out.node_n : out.node_p);

  // Every port must be driven or read: supplies, bias ports, the two pins.
  std::string supplies;
  double supply_v = -1;
  std::set<std::string> known = {upper(in.node_p), upper(in.node_n), upper(out.node_p), upper(out.node_n)};
  for (auto& [port, v] : cell.supplies_v) {
    double volts = supply_at_corner(port, v, corner);
    supplies += deck::vsource("V" + upper(port), to_lower(port), "0", volts) + "\n";
    known.insert(upper(port));
    if (upper(port) == upper(spec.supply_port)) supply_v = volts;
  }
  if (supply_v < 0)
    throw Error(2010, fmt::format("{}: cell {}: supply port {} has no voltage", cell.netlist, cell.name, spec.supply_port));
  bool bias_found = false;
  for (auto& [port, v] : cell.bias_v) {
    known.insert(upper(port));
    if (upper(port) == upper(spec.bias_port)) {
      bias_found = true;
      continue;  // VBIAS in the template, solved for I_SS
    }
    supplies += deck::vsource("VB_" + upper(port), to_lower(port), "0", v) + "\n";
  }
  if (!bias_found) throw Error(2011, fmt::format("{}: cell {}: no bias port {}", cell.netlist, cell.name, spec.bias_port));
  for (auto& p : want)
    if (!known.count(p))
      throw Error(2012, fmt::format("{}: cell {}: port {} is neither a pin, a supply nor a bias", cell.netlist, cell.name, p));
  std::string inst_ports;
  for (auto& p : want) inst_ports += (inst_ports.empty() ? "" : " ") + to_lower(p);

  const bool se = mode == DcMode::single_ended;
  deck::Vars vars = kit::corner_vars(corner);
  vars.insert({
      {"netlist", std::filesystem::absolute(cell.netlist).string()},
      {"supplies", supplies},
      {"bias_node", to_lower(spec.bias_port)},
      {"bias_lo_v", format_double(spec.bias_lo_v)},
      {"bias_hi_v", format_double(spec.bias_hi_v)},
      {"bias_step_v", "1m"},
      {"vcm_v", format_double(supply_v - spec.vcm_drop_v)},
      {"in_p", to_lower(in.node_p)},
      {"in_n", to_lower(in.node_n)},
      {"kp", se ? "1" : "0.5"},
      {"kn", se ? "0" : "0.5"},
      {"ports", inst_ports},
      {"subckt", cell.subckt},
      {"params", spec.params},
      {"supply_source", "V" + upper(spec.supply_port)},
      {"iss_a", format_double(spec.iss_a)},
      {"range_v", format_double(se ? spec.range_se_v : spec.range_v)},
      {"step_v", format_double(spec.step_v)},
      {"out_inv", out_inv},
      {"vo_expr", se ? fmt::format("v({}) - $vmid_s", out_inv) : fmt::format("v({}) - v({})", out_inv, out_other)},
  });
  DcNmResult r;
  r.cell = cell.name;
  r.corner = corner.name;
  r.device = spec.device;
  r.mode = mode;
  r.temp_c = corner.temp_c;
  r.deck_name = fmt::format("dc_transfer[{}/{}/{}]", cell.name, corner.name, se ? "se" : "diff");
  std::string text = deck::render_file(deck::decks_dir() + "/dc_transfer.sp", vars);
  auto m = engine.measure(text, r.deck_name);
  r.vbias_v = measured(r, m, "vbias");
  read_transfer(r, m);
  return r;
}

double measured(const DcNmResult& r, const std::map<std::string, double>& m, const char* key) {
  auto it = m.find(key);
  if (it == m.end()) throw Error(2013, fmt::format("{}: ran, but printed no '{}'", r.deck_name, key));
  return it->second;
}

void read_transfer(DcNmResult& r, const std::map<std::string, double>& m) {
  r.iss_a = measured(r, m, "iss");
  r.vmid_v = measured(r, m, "vmid");
  r.voh_v = measured(r, m, "voh");
  r.vol_v = measured(r, m, "vol");
  r.vil_v = measured(r, m, "vil");
  r.vih_v = measured(r, m, "vih");
  r.voh_min_v = measured(r, m, "voh_min");
  r.vol_max_v = measured(r, m, "vol_max");
  r.av = -measured(r, m, "slope0");
  r.vswing_v = r.voh_v - r.vol_v;
  // Unity-gain points (eq. 2.11): NM_H = V_OHmin - V_IHmin, NM_L = V_ILmax - V_OLmax, NM = min (2.12).
  r.nm_h_v = r.voh_min_v - r.vih_v;
  r.nm_l_v = r.vil_v - r.vol_max_v;
  r.nm_v = std::min(r.nm_h_v, r.nm_l_v);
  if (!(r.vil_v < r.vih_v) || !(r.vswing_v > 0))
    throw Error(2014, fmt::format("{}: transfer curve not inverting (V_IL {} V, V_IH {} V, swing {} V)", r.deck_name, r.vil_v,
                            r.vih_v, r.vswing_v));
}

std::optional<double> nm_formula_v(const DcNmResult& r) {
  if (r.device == Device::bipolar) return nm_bipolar_v(r.vswing_v, thermal_voltage_v(r.temp_c));  // eq. (2.14)/(2.24)
  if (r.mode == DcMode::differential) return nm_mos_v(r.vswing_v, r.av);                            // eq. (2.47)
  return std::nullopt;
}

cells::CellSpec buffer_cell(const std::string& name, const std::string& netlist, const std::string& subckt,
                          const std::string& supply_port, double supply_v, const std::string& bias_port,
                          double bias_v, const std::string& function) {
  cells::CellSpec c;
  c.name = name;
  c.netlist = netlist;
  c.subckt = subckt;
  c.ports = {"A_P", "A_N", "Z_P", "Z_N", supply_port, "VSS", bias_port};
  // The inverter is the buffer netlist with its outputs swapped: its Z is (Z_N, Z_P).
  const bool inv = !function.empty() && function[0] == '!';
  c.pins = {{"A", true, false, true, "A_P", "A_N"}, {"Z", false, false, true, inv ? "Z_N" : "Z_P", inv ? "Z_P" : "Z_N"}};
  c.supplies_v = {{supply_port, supply_v}, {"VSS", 0.0}};
  c.bias_v = {{bias_port, bias_v}};
  c.functions = {{"Z", function}};
  return c;
}

}  // namespace ebcml::nm
