#pragma once
// The wire model of a mapped design, one description for OpenSTA (SPEF) and ngspice (deck elements),
// as the divider's (src/divider/divider_netlist.h): each net is a lumped capacitance at its driver on
// each side of the pair, C/um x (trunk + loads x length per load), plus a series resistance from the
// driver to every load pin (a star), R/um x (trunk + length per load) + the branch's vias. Lengths,
// layer and RC corner: spec/timing.yaml (sta/timing_spec.h). No wire model in the Liberty.
#include <string>
#include <vector>

#include "design/netlist.h"
#include "sta/spef_writer.h"
#include "sta/timing_spec.h"

namespace ebcml::design {

struct WireModel {
  sta::WireRc rc;
  double trunk_length_um = 0, length_per_load_um = 0;
  double cap_f(size_t loads) const { return rc.cap_f(trunk_length_um + length_per_load_um * static_cast<double>(loads)); }
  double res_ohm() const { return rc.branch_res_ohm(trunk_length_um + length_per_load_um); }
  std::string describe() const;
};

// The spec's design wires at a corner (its RC corner).
WireModel design_wire_model(const sta::TimingSpec& spec, const std::string& corner);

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
