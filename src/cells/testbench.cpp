#include "cells/testbench.h"

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::cells {

namespace {
bool lower(const Cell& c, const std::string& pin) {
  auto it = c.input_levels.find(pin);
  if (it == c.input_levels.end()) throw Error(fmt::format("{}: cell {} has no input pin {}", c.netlist, c.name, pin));
  return it->second == "lower";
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
  std::string line = inst;
  for (auto& port : c.ports) line += " " + node_of(c, port, node_prefix);
  line += " " + c.subckt;
  for (auto& [name, value] : c.default_params) {
    (void)value;
    line += fmt::format(" {0}={{{1}{0}}}", name, param_prefix);
  }
  return line;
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
  std::string s = "VSUP sup 0 {vsup}\nVBN vbn 0 {vbn}\n";
  for (auto& port : c.ports) {
    if (port == "VBS") s += "VBS vbs 0 {vbs}\n";
    // PMOS loads of the bipolar latch: gate at VCC - 1.2 V (cml_latch_p.sp).
    if (port == "VBP") s += "VBP vbp 0 {vsup-1.2}\n";
  }
  return s;
}

std::string static_input(const Cell& c, const std::string& pin, int value) {
  std::string hi = level_hi(c, pin), lo = level_lo(c, pin), p = to_lower(pin);
  return fmt::format("V{0}_P {1}_p 0 {{{2}}}\nV{0}_N {1}_n 0 {{{3}}}\n", pin, p, value ? hi : lo, value ? lo : hi);
}

std::string dc_driven_input(const Cell& c, const std::string& pin, const std::string& vd_node) {
  std::string p = to_lower(pin);
  std::string cm = fmt::format("(({})+({}))/2", level_hi(c, pin), level_lo(c, pin));
  return fmt::format("B{0}_P {1}_p 0 V = {{{2}}} + v({3})/2\nB{0}_N {1}_n 0 V = {{{2}}} - v({3})/2\n", pin, p, cm,
                     vd_node);
}

std::string step_input(const Cell& c, const std::string& pin, const std::string& rise_at, const std::string& fall_at,
                       const std::string& edge) {
  std::string hi = level_hi(c, pin), lo = level_lo(c, pin), p = to_lower(pin);
  auto pwl = [&](const std::string& a, const std::string& b) {
    return fmt::format("PWL(0 {{{0}}} {{{2}}} {{{0}}} {{{2}+{4}}} {{{1}}} {{{3}}} {{{1}}} {{{3}+{4}}} {{{0}}})", a, b,
                       rise_at, fall_at, edge);
  };
  return fmt::format("V{0}_P {1}_p 0 {2}\nV{0}_N {1}_n 0 {3}\n", pin, p, pwl(lo, hi), pwl(hi, lo));
}

std::string clock_input(const Cell& c, const std::string& pin, const std::string& start, const std::string& period,
                        const std::string& edge) {
  std::string hi = level_hi(c, pin), lo = level_lo(c, pin), p = to_lower(pin);
  auto pulse = [&](const std::string& a, const std::string& b) {
    return fmt::format("PULSE({{{0}}} {{{1}}} {{{2}}} {{{4}}} {{{4}}} {{{3}/2-{4}}} {{{3}}})", a, b, start, period, edge);
  };
  return fmt::format("V{0}_P {1}_p 0 {2}\nV{0}_N {1}_n 0 {3}\n", pin, p, pulse(lo, hi), pulse(hi, lo));
}

}  // namespace ebcml::cells
