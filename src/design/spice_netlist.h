#pragma once
// The expansion of a design::Netlist to transistor level for ngspice (decks/design.sp): node names of
// every net, the cell instances (their ports on those nodes, VDD on the supply, VBN on the bias of
// their cell type), the wires of the SPEF (wires.h) and the output loads. A net `x` is the pair
// w_x_p / w_x_n at its driver and w_x_l<i>_p / _n at its i-th load pin (brackets become '_').
// An inverter is its buffer netlist with the output pair read the other way round (cells.yaml
// swap_outputs). A cell with a port other than its pins, VDD, VSS and VBN is an Error (the follower
// and npn13G2 cells are kept out of the mapping).
#include <map>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "design/netlist.h"
#include "design/wires.h"

namespace ebcml::design {

struct PairNodes {
  std::string p, n;
};

// A flip-flop of the netlist: its clock pair (at its CK pin) and its output pair (at the driver).
struct RegisterNodes {
  std::string inst;
  PairNodes ck, q;
};

class SpiceNetlist {
 public:
  SpiceNetlist(const Netlist& n, const cells::Catalog& cat, const std::vector<NetWire>& wires);

  PairNodes driver(const std::string& net) const;
  PairNodes load(const std::string& net, const PinRef& pin) const;  // the node pair at one load pin
  const NetWire& wire(const std::string& net) const;
  std::vector<NetWire> wires() const;                               // every net's, by net name

  std::string includes() const;                                     // .include of every netlist used
  std::string instances() const;                                    // X lines
  std::string wire_elements() const;                                // CW / RW lines
  std::string output_loads(double cout_f) const;                    // C per side on each output port
  std::string biases(const std::map<std::string, double>& vbn_v) const;  // VBN_<cell> per cell type
  std::vector<std::string> cell_types() const;
  std::vector<RegisterNodes> registers() const;  // every flip-flop (cells.yaml sequential: ff)

 private:
  const Netlist& n_;
  const cells::Catalog& cat_;
  std::map<std::string, NetWire> wires_;
};

}  // namespace ebcml::design
