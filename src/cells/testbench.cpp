#include "cells/testbench.h"

#include <fmt/format.h>

#include "deck/spice_line.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::cells {

namespace {
bool lower(const Cell& c, const std::string& pin) {
  auto it = c.input_levels.find(pin);
  if (it == c.input_levels.end()) throw Error(1430, fmt::format("{}: cell {} has no input pin {}", c.netlist, c.name, pin));
  return it->second == "lower";
}

// The sources V<pin>_P / V<pin>_N of a differential input pair (node stem `p`).
std::string pair_sources(const std::string& pin, const std::string& p, const std::string& vp, const std::string& vn) {
  return deck::vsource("V" + pin + "_P", p + "_p", "0", vp) + "\n" + deck::vsource("V" + pin + "_N", p + "_n", "0", vn) +
         "\n";
}
}  // namespace

std::string level_hi(const Cell& c, const std::string& pin) { return lower(c, pin) ? "vsup-vls" : "vsup"; }
std::string level_lo(const Cell& c, const std::string& pin) {
  return lower(c, pin) ? "vsup-vls-vsw/2" : "vsup-vsw/2";
}

std::string node_of(const Cell& c, const std::string& port, const std::string& prefix) {
  if (port == c.family.supply) return "sup";
  if (port == "VSS") return "0";
  if (port == "VBN" || port == "VBS" || port == "VBP") return to_lower(port);
  std::string p = port;
  // An inverter is the buffer with its output pair swapped.
  if (c.swap_outputs && c.outputs.count(port.substr(0, port.size() - 2)))
    p = port.substr(0, port.size() - 1) + (port.back() == 'P' ? "N" : "P");
  return prefix + to_lower(p);
}

std::string instance_line(const Cell& c, const std::string& inst, const std::string& node_prefix,
                          const std::string& param_prefix) {
  std::vector<std::string> nodes;
  for (auto& port : c.ports) nodes.push_back(node_of(c, port, node_prefix));
  std::string params;
  for (auto& [name, value] : c.default_params) {
    (void)value;
    params += fmt::format("{}{}={}", params.empty() ? "" : " ", name, deck::brace(param_prefix + name));
  }
  return deck::instance(inst, nodes, c.subckt, params);
}

std::string param_line(const Cell& c, double vsup_v, const std::map<std::string, double>& overrides) {
  std::map<std::string, double> p = c.default_params;
  p["vsup"] = vsup_v;
  p["vsw"] = c.family.vswing_v;
  p["vls"] = c.family.level_shift_v;
  p["vbn"] = c.bipolar() ? 0.85 : 0.6;
  p["vbs"] = 0.6;
  for (auto& [k, v] : overrides) p[k] = v;
  std::string line = ".param";
  for (auto& [k, v] : p) line += fmt::format(" {}={}", k, format_double(v));
  return line;
}

std::string supply_lines(const Cell& c) {
  std::string s = deck::vsource("VSUP", "sup", "0", deck::brace("vsup")) + "\n" +
                  deck::vsource("VBN", "vbn", "0", deck::brace("vbn")) + "\n";
  for (auto& port : c.ports) {
    if (port == "VBS") s += deck::vsource("VBS", "vbs", "0", deck::brace("vbs")) + "\n";
    // PMOS loads of the bipolar latch: gate at VCC - 1.2 V (cml_latch_p.sp).
    if (port == "VBP") s += deck::vsource("VBP", "vbp", "0", deck::brace("vsup-1.2")) + "\n";
  }
  return s;
}

std::string static_input(const Cell& c, const std::string& pin, int value) {
  std::string hi = level_hi(c, pin), lo = level_lo(c, pin), p = to_lower(pin);
  return pair_sources(pin, p, deck::brace(value ? hi : lo), deck::brace(value ? lo : hi));
}

std::string dc_driven_input(const Cell& c, const std::string& pin, const std::string& vd_node) {
  std::string p = to_lower(pin);
  std::string cm = fmt::format("(({})+({}))/2", level_hi(c, pin), level_lo(c, pin));
  return deck::bsource_v("B" + pin + "_P", p + "_p", "0", fmt::format("{} + v({})/2", deck::brace(cm), vd_node)) + "\n" +
         deck::bsource_v("B" + pin + "_N", p + "_n", "0", fmt::format("{} - v({})/2", deck::brace(cm), vd_node)) + "\n";
}

std::string step_input(const Cell& c, const std::string& pin, const std::string& rise_at, const std::string& fall_at,
                       const std::string& edge) {
  std::string hi = level_hi(c, pin), lo = level_lo(c, pin), p = to_lower(pin);
  auto pwl = [&](const std::string& a, const std::string& b) {
    return fmt::format("PWL(0 {{{0}}} {{{2}}} {{{0}}} {{{2}+{4}}} {{{1}}} {{{3}}} {{{1}}} {{{3}+{4}}} {{{0}}})", a, b,
                       rise_at, fall_at, edge);
  };
  return pair_sources(pin, p, pwl(lo, hi), pwl(hi, lo));
}

std::string clock_input(const Cell& c, const std::string& pin, const std::string& start, const std::string& period,
                        const std::string& edge) {
  std::string hi = level_hi(c, pin), lo = level_lo(c, pin), p = to_lower(pin);
  auto pulse = [&](const std::string& a, const std::string& b) {
    return fmt::format("PULSE({{{0}}} {{{1}}} {{{2}}} {{{4}}} {{{4}}} {{{3}/2-{4}}} {{{3}}})", a, b, start, period, edge);
  };
  return pair_sources(pin, p, pulse(lo, hi), pulse(hi, lo));
}

}  // namespace ebcml::cells
