#include "design/verilog_writer.h"

#include <set>

#include <fmt/format.h>

namespace ebcml::design {

std::string write_verilog(const Netlist& n) {
  std::string v = fmt::format("// {}: mapped by Yosys onto the ebcml library, level shifters inserted (ebcml design).\n",
                              n.top);
  std::string plist;
  for (auto& p : n.ports) plist += (plist.empty() ? "" : ", ") + p.name;
  v += fmt::format("module {} ({});\n", n.top, plist);
  std::set<std::string> port_nets;
  for (auto& p : n.ports) {
    const char* dir = p.input ? "input" : "output";
    if (p.bus())
      v += fmt::format("  {} [{}:0] {};\n", dir, p.nets.size() - 1, p.name);
    else
      v += fmt::format("  {} {};\n", dir, p.name);
    port_nets.insert(p.nets.begin(), p.nets.end());
  }
  std::set<std::string> wires;
  for (auto& i : n.insts)
    for (auto& [pin, net] : i.pins)
      if (!port_nets.count(net)) wires.insert(net);
  for (auto& w : wires) v += fmt::format("  wire {};\n", w);
  for (auto& i : n.insts) {
    std::string conns;
    for (auto& [pin, net] : i.pins) conns += fmt::format("{}.{}({})", conns.empty() ? "" : ", ", pin, net);
    v += fmt::format("  {} {} ({});\n", i.cell, i.name, conns);
  }
  v += "endmodule\n";
  return v;
}

}  // namespace ebcml::design
