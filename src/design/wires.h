#pragma once
// The wire model of a mapped design, one description for OpenSTA (SPEF) and ngspice (deck elements),
// as the divider's (src/divider/divider_netlist.h): each net is a lumped capacitance at its driver on
// each side of the pair, cap_base_f + cap_per_load_f x (number of loads), plus a series resistance
// res_ohm from the driver to every load pin (a star). No wire model in the Liberty: it is all here.
#include <string>
#include <vector>

#include "design/netlist.h"
#include "sta/spef_writer.h"

namespace ebcml::design {

struct WireModel {
  double cap_base_f = 1e-15;      // per side of the pair
  double cap_per_load_f = 1e-15;  // per side, per load pin (a few um of metal each)
  double res_ohm = 10;            // driver to each load, each side
  std::string describe() const;
};

struct NetWire {
  std::string net;
  PinRef driver;
  std::vector<PinRef> loads;
  double cap_f = 0;  // per side, at the driver
  double res_ohm = 0;
};

std::vector<NetWire> net_wires(const Netlist& n, const cells::Catalog& cat, const WireModel& w);

// SPEF of those wires (pins "inst:PIN", port bits by name).
sta::Spef design_spef(const Netlist& n, const std::vector<NetWire>& wires);

}  // namespace ebcml::design
