#include "design/levels.h"

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::design {

namespace {

// The level a load pin needs; an output port is read at the upper levels.
std::string load_level(const Netlist& n, const cells::Catalog& cat, const PinRef& r) {
  if (r.inst.empty()) return "upper";
  const auto& i = n.inst(r.inst);
  return catalog_cell(cat, i.cell, n.source).input_levels.at(r.pin);
}

}  // namespace

std::string driver_level(const Netlist& n, const cells::Catalog& cat, const NetUse& use, const std::string& clock_port) {
  if (use.driver.inst.empty()) {
    const Port* p = n.port_of_net(use.driver.pin);
    return p && p->name == clock_port ? "lower" : "upper";
  }
  return catalog_cell(cat, n.inst(use.driver.inst).cell, n.source).output_level;
}

int insert_level_shifters(Netlist& n, const cells::Catalog& cat, const std::string& clock_port) {
  catalog_cell(cat, kLevelShifter, n.source);  // the shifter must be in the catalog
  const auto uses = net_uses(n, cat);
  int k = 0;
  for (auto& [net, use] : uses) {
    if (driver_level(n, cat, use, clock_port) != "upper") continue;
    std::vector<PinRef> lower;
    for (auto& l : use.loads)
      if (load_level(n, cat, l) == "lower") lower.push_back(l);
    if (lower.empty()) continue;
    const std::string shifted = fmt::format("nls{}", k);
    for (auto& l : lower)
      for (auto& i : n.insts)
        if (i.name == l.inst) i.pins.at(l.pin) = shifted;
    n.insts.push_back({fmt::format("ls{}", k), kLevelShifter, {{"A", net}, {"Z", shifted}}});
    ++k;
  }
  return k;
}

void check_levels(const Netlist& n, const cells::Catalog& cat, const std::string& clock_port) {
  std::string first;
  int bad = 0;
  for (auto& [net, use] : net_uses(n, cat)) {
    const std::string dl = driver_level(n, cat, use, clock_port);
    for (auto& l : use.loads) {
      const std::string ll = load_level(n, cat, l);
      if (ll == dl) continue;
      if (bad++ == 0) {
        const std::string what = l.inst.empty() ? fmt::format("output port {}", l.pin)
                                                : fmt::format("instance {} ({}) pin {}", l.inst, n.inst(l.inst).cell, l.pin);
        const std::string drv = use.driver.inst.empty()
                                    ? fmt::format("input port {}", use.driver.pin)
                                    : fmt::format("{}/{} ({})", use.driver.inst, use.driver.pin, n.inst(use.driver.inst).cell);
        first = fmt::format("{} is a {}-level input fed by net {} at the {} level (driver {}){}", what, ll, net, dl, drv,
                            ll == "lower" ? fmt::format(" without the level shifter {}", kLevelShifter) : "");
      }
    }
  }
  if (bad)
    throw Error(3009, fmt::format("{}: {}{}", n.source, first, bad > 1 ? fmt::format(" ({} more level violations)", bad - 1) : ""));
}

}  // namespace ebcml::design
