#include "design/netlist.h"

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::design {

const Port* Netlist::port_of_net(const std::string& net) const {
  for (auto& p : ports)
    for (auto& b : p.nets)
      if (b == net) return &p;
  return nullptr;
}

const Instance& Netlist::inst(const std::string& name) const {
  for (auto& i : insts)
    if (i.name == name) return i;
  throw Error(3010, fmt::format("{}: no instance {}", source, name));
}

const cells::Cell& catalog_cell(const cells::Catalog& cat, const std::string& cell, const std::string& where) {
  for (auto& c : cat.cells)
    if (c.name == cell) return c;
  throw Error(3011, fmt::format("{}: cell {} is not in {}", where, cell, cat.path));
}

bool is_output_pin(const cells::Cell& c, const std::string& pin) { return c.outputs.count(pin) > 0; }

std::map<std::string, NetUse> net_uses(const Netlist& n, const cells::Catalog& cat) {
  std::map<std::string, NetUse> u;
  auto drive = [&](const std::string& net, const PinRef& r) {
    auto& use = u[net];
    if (use.has_driver)
      throw Error(3012, fmt::format("{}: net {} has two drivers, {} and {}", n.source, net, use.driver.text(), r.text()));
    use.driver = r;
    use.has_driver = true;
  };
  for (auto& p : n.ports)
    if (p.input)
      for (auto& b : p.nets) drive(b, {"", b});
  for (auto& i : n.insts) {
    const auto& c = catalog_cell(cat, i.cell, n.source + ": instance " + i.name);
    for (auto& [pin, net] : i.pins) {
      const bool out = is_output_pin(c, pin);
      if (!out && !c.input_levels.count(pin))
        throw Error(3013, fmt::format("{}: instance {} ({}) has no pin {}", n.source, i.name, i.cell, pin));
      if (out)
        drive(net, {i.name, pin});
      else
        u[net].loads.push_back({i.name, pin});
    }
  }
  for (auto& p : n.ports)
    if (!p.input)
      for (auto& b : p.nets) u[b].loads.push_back({"", b});
  for (auto& [net, use] : u)
    if (!use.has_driver) throw Error(3014, fmt::format("{}: net {} has no driver", n.source, net));
  return u;
}

std::map<std::string, int> cell_counts(const Netlist& n) {
  std::map<std::string, int> c;
  for (auto& i : n.insts) ++c[i.cell];
  return c;
}

}  // namespace ebcml::design
