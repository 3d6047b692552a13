#include "char/stimulus.h"

#include <cmath>
#include <set>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

double mid(const LogicLevels& l) { return 0.5 * (l.low_v + l.high_v); }

PinNodes nodes_of(const PinSpec& p, const LogicLevels& l) {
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

std::string port_list(const CellSpec& c) {
  std::string s;
  for (auto& p : c.ports) s += (s.empty() ? "" : " ") + p;
  return s;
}

void check_ports(const CellSpec& c) {
  std::set<std::string> known;
  for (auto& [k, v] : c.supplies_v) known.insert(k);
  for (auto& [k, v] : c.bias_v) known.insert(k);
  for (auto& p : c.pins) {
    if (p.node_p.empty()) throw Error(fmt::format("{}: cell {}: pin {} has no netlist node", c.netlist, c.name, p.name));
    if (p.differential && p.node_n.empty())
      throw Error(fmt::format("{}: cell {}: differential pin {} has no N node", c.netlist, c.name, p.name));
    known.insert(p.node_p);
    if (p.differential) known.insert(p.node_n);
  }
  std::set<std::string> ports(c.ports.begin(), c.ports.end());
  for (auto& p : c.ports)
    if (!known.count(p))
      throw Error(fmt::format("{}: cell {}: port {} of subckt {} is neither a supply, a bias nor a pin node", c.netlist,
                              c.name, p, c.subckt));
  for (auto& k : known)
    if (!ports.count(k))
      throw Error(fmt::format("{}: cell {}: {} is not a port of subckt {}", c.netlist, c.name, k, c.subckt));
}

PinNodes input_nodes(const CellSpec& c, const PinSpec& p) { return nodes_of(p, p.levels.value_or(c.in_levels)); }
PinNodes output_nodes(const CellSpec& c, const PinSpec& p) { return nodes_of(p, p.levels.value_or(c.out_levels)); }

double input_amplitude_v(const PinNodes& n) {
  const double step = std::abs(n.lp.v1 - n.lp.v0);
  return n.differential ? step : step / 2;
}

std::string supply_lines(const CellSpec& c) {
  std::string s;
  for (auto& [port, v] : c.supplies_v) s += fmt::format("V_{0} {0} 0 {1}\n", port, format_double(v));
  for (auto& [port, v] : c.bias_v) s += fmt::format("VB_{0} {0} 0 {1}\n", port, format_double(v));
  return s;
}

std::string static_lines(const CellSpec& c, const std::map<std::string, bool>& values) {
  std::string s;
  for (auto& [name, val] : values) {
    auto n = input_nodes(c, c.pin(name));
    s += fmt::format("VS_{}_P {} 0 {}\n", name, n.p, format_double(val ? n.lp.v1 : n.lp.v0));
    if (n.differential) s += fmt::format("VS_{}_N {} 0 {}\n", name, n.n, format_double(val ? n.ln.v1 : n.ln.v0));
  }
  return s;
}

std::string load_lines(const CellSpec& c, const std::string& param) {
  std::string s;
  for (auto& p : c.pins) {
    if (p.input) continue;
    s += fmt::format("CL_{}_P {} 0 {{{}}}\n", p.name, p.node_p, param);
    if (p.differential) s += fmt::format("CL_{}_N {} 0 {{{}}}\n", p.name, p.node_n, param);
  }
  return s;
}

std::string reference_lines(const CellSpec& c) {
  std::string s;
  for (auto& p : c.pins) {
    if (p.input || p.differential) continue;
    auto n = output_nodes(c, p);
    s += fmt::format("VREF_{} {} 0 {}\n", p.name, n.n, format_double(n.ln.v0));
  }
  return s;
}

std::string state_label(const std::map<std::string, bool>& values) {
  std::string s;
  for (auto& [k, v] : values) s += fmt::format("{}{}={}", s.empty() ? "" : " ", k, v ? 1 : 0);
  return s.empty() ? "none" : s;
}

}  // namespace ebcml::chr
