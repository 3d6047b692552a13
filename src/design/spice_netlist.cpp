#include "design/spice_netlist.h"

#include <set>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::design {

namespace {

std::string stem(const std::string& net) {
  std::string s = "w_";
  for (char c : net) s += (c == '[' || c == ']' || c == '.' || c == '$') ? '_' : c;
  while (s.back() == '_') s.pop_back();
  return s;
}

std::string bias_node(const std::string& cell) { return "vbn_" + cell; }

}  // namespace

SpiceNetlist::SpiceNetlist(const Netlist& n, const cells::Catalog& cat, const std::vector<NetWire>& wires)
    : n_(n), cat_(cat) {
  std::set<std::string> stems;
  for (auto& w : wires) {
    if (!stems.insert(stem(w.net)).second)
      throw Error(3022, fmt::format("{}: net {} has the same SPICE name {} as another net", n.source, w.net, stem(w.net)));
    wires_[w.net] = w;
  }
}

const NetWire& SpiceNetlist::wire(const std::string& net) const {
  auto it = wires_.find(net);
  if (it == wires_.end()) throw Error(3023, fmt::format("{}: no wire for net {}", n_.source, net));
  return it->second;
}

std::vector<NetWire> SpiceNetlist::wires() const {
  std::vector<NetWire> v;
  for (auto& [net, w] : wires_) v.push_back(w);
  return v;
}

PairNodes SpiceNetlist::driver(const std::string& net) const {
  wire(net);
  return {stem(net) + "_p", stem(net) + "_n"};
}

PairNodes SpiceNetlist::load(const std::string& net, const PinRef& pin) const {
  const auto& w = wire(net);
  for (size_t i = 0; i < w.loads.size(); ++i)
    if (w.loads[i].inst == pin.inst && w.loads[i].pin == pin.pin) {
      if (w.res_ohm <= 0) return driver(net);
      return {fmt::format("{}_l{}_p", stem(net), i), fmt::format("{}_l{}_n", stem(net), i)};
    }
  throw Error(3024, fmt::format("{}: {} is not a load of net {}", n_.source, pin.text(), net));
}

std::vector<std::string> SpiceNetlist::cell_types() const {
  std::set<std::string> s;
  for (auto& i : n_.insts) s.insert(i.cell);
  return {s.begin(), s.end()};
}

std::vector<RegisterNodes> SpiceNetlist::registers() const {
  std::vector<RegisterNodes> r;
  for (auto& i : n_.insts) {
    const auto& c = catalog_cell(cat_, i.cell, n_.source);
    if (c.sequential != "ff") continue;
    const std::string& q = c.outputs.begin()->first;
    auto nodes = driver(i.pins.at(q));
    if (c.swap_outputs) std::swap(nodes.p, nodes.n);
    r.push_back({i.name, load(i.pins.at(c.clock), {i.name, c.clock}), nodes});
  }
  return r;
}

std::string SpiceNetlist::includes() const {
  std::set<std::string> files;
  for (auto& c : cell_types()) files.insert(catalog_cell(cat_, c, n_.source).netlist);
  std::string s;
  for (auto& f : files) s += fmt::format(".include {}\n", f);
  return s;
}

std::string SpiceNetlist::instances() const {
  std::string s;
  for (auto& i : n_.insts) {
    const auto& c = catalog_cell(cat_, i.cell, n_.source);
    std::string line = "X" + i.name;
    for (auto& port : c.ports) {
      if (port == "VDD") {
        line += " sup";
      } else if (port == "VSS") {
        line += " 0";
      } else if (port == "VBN") {
        line += " " + bias_node(c.name);
      } else if (port.size() > 2 && (port.substr(port.size() - 2) == "_P" || port.substr(port.size() - 2) == "_N")) {
        const std::string pin = port.substr(0, port.size() - 2);
        bool p_side = port.back() == 'P';
        auto it = i.pins.find(pin);
        if (it == i.pins.end())
          throw Error(3025, fmt::format("{}: instance {} ({}): pin {} is not connected", n_.source, i.name, i.cell, pin));
        PairNodes nodes;
        if (is_output_pin(c, pin)) {
          nodes = driver(it->second);
          if (c.swap_outputs) p_side = !p_side;  // the inverter: the buffer read the other way round
        } else {
          nodes = load(it->second, {i.name, pin});
        }
        line += " " + (p_side ? nodes.p : nodes.n);
      } else {
        throw Error(3026, fmt::format("{}: instance {} ({}): port {} of {} has no connection in a design (only pins, VDD, "
                                "VSS, VBN)",
                                n_.source, i.name, i.cell, port, c.netlist));
      }
    }
    s += line + " " + c.subckt + "\n";
  }
  return s;
}

std::string SpiceNetlist::wire_elements() const {
  std::string s;
  for (auto& [net, w] : wires_) {
    const auto d = driver(net);
    const std::string st = stem(net);
    s += fmt::format("CW_{}_P {} 0 {}\nCW_{}_N {} 0 {}\n", st, d.p, format_double(w.cap_f), st, d.n,
                     format_double(w.cap_f));
    if (w.res_ohm <= 0) continue;
    for (size_t i = 0; i < w.loads.size(); ++i) {
      const auto l = load(net, w.loads[i]);
      s += fmt::format("RW_{}_{}_P {} {} {}\nRW_{}_{}_N {} {} {}\n", st, i, d.p, l.p, format_double(w.res_ohm), st, i, d.n,
                       l.n, format_double(w.res_ohm));
    }
  }
  return s;
}

std::string SpiceNetlist::output_loads(double cout_f) const {
  std::string s;
  for (auto& p : n_.ports)
    if (!p.input)
      for (auto& b : p.nets) {
        const auto l = load(b, {"", b});
        s += fmt::format("CO_{}_P {} 0 {}\nCO_{}_N {} 0 {}\n", stem(b), l.p, format_double(cout_f), stem(b), l.n,
                         format_double(cout_f));
      }
  return s;
}

std::string SpiceNetlist::biases(const std::map<std::string, double>& vbn_v) const {
  std::string s;
  for (auto& c : cell_types()) {
    auto it = vbn_v.find(c);
    if (it == vbn_v.end()) throw Error(3027, fmt::format("{}: no tail bias for cell {}", n_.source, c));
    s += fmt::format("VBN_{} {} 0 {}\n", c, bias_node(c), format_double(it->second));
  }
  return s;
}

}  // namespace ebcml::design
