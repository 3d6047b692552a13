#include "char/stimulus.h"

#include <cmath>
#include <set>

#include <fmt/format.h>

#include "deck/spice_line.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

double mid(const cells::LogicLevels& l) { return 0.5 * (l.low_v + l.high_v); }

PinNodes nodes_of(const cells::PinSpec& p, const cells::LogicLevels& l) {
  PinNodes n;
  n.p = p.node_p;
  n.differential = p.differential;
  n.lp = {l.low_v, l.high_v};
  if (p.differential) {
    n.n = p.node_n;
    n.ln = {l.high_v, l.low_v};  // the N side moves opposite to P
  } else {
    n.n = "ebc_ref_" + p.name;
    n.ln = {mid(l), mid(l)};
  }
  return n;
}

}  // namespace

std::string port_list(const cells::CellSpec& c) {
  std::string s;
  for (auto& p : c.ports) s += (s.empty() ? "" : " ") + p;
  return s;
}

void check_ports(const cells::CellSpec& c) {
  std::set<std::string> known;
  for (auto& [k, v] : c.supplies_v) known.insert(k);
  for (auto& [k, v] : c.bias_v) known.insert(k);
  for (auto& p : c.pins) {
    if (p.node_p.empty()) throw Error(2283, fmt::format("{}: cell {}: pin {} has no netlist node", c.netlist, c.name, p.name));
    if (p.differential && p.node_n.empty())
      throw Error(2284, fmt::format("{}: cell {}: differential pin {} has no N node", c.netlist, c.name, p.name));
    known.insert(p.node_p);
    if (p.differential) known.insert(p.node_n);
  }
  std::set<std::string> ports(c.ports.begin(), c.ports.end());
  for (auto& p : c.ports)
    if (!known.count(p))
      throw Error(2285, fmt::format("{}: cell {}: port {} of subckt {} is neither a supply, a bias nor a pin node", c.netlist,
                              c.name, p, c.subckt));
  for (auto& k : known)
    if (!ports.count(k))
      throw Error(2286, fmt::format("{}: cell {}: {} is not a port of subckt {}", c.netlist, c.name, k, c.subckt));
}

PinNodes input_nodes(const cells::CellSpec& c, const cells::PinSpec& p) { return nodes_of(p, p.levels.value_or(c.in_levels)); }
PinNodes output_nodes(const cells::CellSpec& c, const cells::PinSpec& p) { return nodes_of(p, p.levels.value_or(c.out_levels)); }

double input_amplitude_v(const PinNodes& n) {
  const double step = std::abs(n.lp.v1 - n.lp.v0);
  return n.differential ? step : step / 2;
}

std::string supply_lines(const cells::CellSpec& c) {
  std::string s;
  for (auto& [port, v] : c.supplies_v) s += deck::vsource("V_" + port, port, "0", v) + "\n";
  for (auto& [port, v] : c.bias_v) s += deck::vsource("VB_" + port, port, "0", v) + "\n";
  return s;
}

std::string supply_power_expr(const cells::CellSpec& c) {
  std::string s;
  for (auto& [port, v] : c.supplies_v)
    if (v != 0.0) s += fmt::format("{}{}*i(V_{})", s.empty() ? "" : "+", format_double(v), port);
  if (s.empty()) throw Error(2287, fmt::format("{}: cell {}: no supply above 0 V", c.netlist, c.name));
  return "-(" + s + ")";
}

std::string static_lines(const cells::CellSpec& c, const std::map<std::string, bool>& values) {
  std::string s;
  for (auto& [name, val] : values) {
    auto n = input_nodes(c, c.pin(name));
    s += deck::vsource("VS_" + name + "_P", n.p, "0", val ? n.lp.v1 : n.lp.v0) + "\n";
    if (n.differential) s += deck::vsource("VS_" + name + "_N", n.n, "0", val ? n.ln.v1 : n.ln.v0) + "\n";
  }
  return s;
}

std::string load_lines(const cells::CellSpec& c, const std::string& param) {
  std::string s;
  for (auto& p : c.pins) {
    if (p.input) continue;
    s += deck::capacitor("CL_" + p.name + "_P", p.node_p, "0", deck::brace(param)) + "\n";
    if (p.differential) s += deck::capacitor("CL_" + p.name + "_N", p.node_n, "0", deck::brace(param)) + "\n";
  }
  return s;
}

std::string reference_lines(const cells::CellSpec& c) {
  std::string s;
  for (auto& p : c.pins) {
    if (p.input || p.differential) continue;
    auto n = output_nodes(c, p);
    s += deck::vsource("VREF_" + p.name, n.n, "0", n.ln.v0) + "\n";
  }
  return s;
}

std::string state_label(const std::map<std::string, bool>& values) {
  std::string s;
  for (auto& [k, v] : values) s += fmt::format("{}{}={}", s.empty() ? "" : " ", k, v ? 1 : 0);
  return s.empty() ? "none" : s;
}

}  // namespace ebcml::chr
