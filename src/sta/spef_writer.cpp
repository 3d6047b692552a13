#include "sta/spef_writer.h"

#include <set>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::sta {

namespace {

// %.6g: exact enough for fF and ohm, and the same text every run.
std::string num(double v) { return fmt::format("{:.6g}", v); }

}  // namespace

std::string write_spef(const Spef& s) {
  if (s.design.empty()) throw Error(2607, "spef: no design name");
  std::string o;
  o += "*SPEF \"IEEE 1481-1998\"\n";
  o += fmt::format("*DESIGN \"{}\"\n", s.design);
  o += "*DATE \"\"\n";  // no date: the same inputs give the same file
  o += "*VENDOR \"ErrorBoundCML\"\n";
  o += fmt::format("*PROGRAM \"{}\"\n", s.program);
  o += fmt::format("*VERSION \"{}\"\n", EBCML_VERSION);
  o += "*DESIGN_FLOW \"PIN_CAP NONE\"\n";
  o += "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n";
  o += "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
  if (!s.ports.empty()) {
    o += "*PORTS\n";
    for (auto& p : s.ports) o += fmt::format("{} {}\n", p.pin, p.dir);
    o += "\n";
  }
  for (auto& n : s.nets) {
    std::set<std::string> nodes;
    for (auto& c : n.conns) nodes.insert(c.pin);
    o += fmt::format("*D_NET {} {}\n*CONN\n", n.name, num(n.cap_f * 1e15));
    for (auto& c : n.conns) o += fmt::format("{} {} {}\n", c.port ? "*P" : "*I", c.pin, c.dir);
    if (!n.cap_node.empty()) {
      nodes.insert(n.cap_node);
      o += fmt::format("*CAP\n1 {} {}\n", n.cap_node, num(n.cap_f * 1e15));
    }
    if (!n.res.empty()) {
      o += "*RES\n";
      int k = 1;
      for (auto& r : n.res) {
        for (auto* node : {&r.a, &r.b})
          if (!nodes.count(*node) && node->rfind(n.name + ":", 0) != 0)
            throw Error(2608, fmt::format("spef {}: net {}: resistor node {} is not on the net", s.design, n.name, *node));
        o += fmt::format("{} {} {} {}\n", k++, r.a, r.b, num(r.ohm));
      }
    }
    o += "*END\n\n";
  }
  return o;
}

}  // namespace ebcml::sta
