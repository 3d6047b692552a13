#pragma once
// A netlist of library cells as `ebcml design` handles it: what Yosys mapped (read from its JSON,
// yosys_json.h), plus the level shifters the level pass inserts (levels.h). Every later stage reads
// this one description: the Verilog and SPEF OpenSTA times, the transistor-level deck ngspice runs.
// Nets are single bits. A bit of a module port is named like the port bit ("q[2]", or "en" for a
// one-bit port), any other net "n<k>"; instances are renamed u<k> (ls<k> for level shifters) so the
// names read the same in OpenSTA's reports and in the deck.
#include <map>
#include <string>
#include <vector>

#include "cells/catalog.h"

namespace ebcml::design {

struct Port {
  std::string name;
  bool input = true;
  std::vector<std::string> nets;  // bit i (LSB first); one entry for a scalar port
  bool bus() const { return nets.size() > 1 || bus_declared; }
  bool bus_declared = false;       // declared [0:0] in the RTL
};

struct Instance {
  std::string name;
  std::string cell;
  std::map<std::string, std::string> pins;  // Liberty pin -> net
};

struct PinRef {
  std::string inst;  // "" for a module port
  std::string pin;   // the pin, or the port bit's net name
  std::string text() const { return inst.empty() ? pin : inst + "/" + pin; }
};

struct NetUse {
  PinRef driver;
  bool has_driver = false;
  std::vector<PinRef> loads;  // instance input pins, then output ports
};

struct Netlist {
  std::string top;
  std::string source;  // the file it was read from (named in errors)
  std::vector<Port> ports;
  std::vector<Instance> insts;
  std::map<std::string, bool> init;  // register output net -> its initial value (RTL init)

  const Port* port_of_net(const std::string& net) const;
  const Instance& inst(const std::string& name) const;
};

// Which pins of a cell are inputs and outputs (cells/cells.yaml); Error naming `where` for a cell the
// catalog does not hold.
const cells::Cell& catalog_cell(const cells::Catalog& cat, const std::string& cell, const std::string& where);
bool is_output_pin(const cells::Cell& c, const std::string& pin);

// Driver and loads of every net, in a stable order. Error naming the netlist's source for a net with
// two drivers, or an instance pin the cell does not have.
std::map<std::string, NetUse> net_uses(const Netlist& n, const cells::Catalog& cat);

// Instances per cell name, for the report and the RESULT line.
std::map<std::string, int> cell_counts(const Netlist& n);

}  // namespace ebcml::design
