#pragma once
// Structural Verilog of a design::Netlist for OpenSTA: ports as declared in the RTL (buses as
// vectors), every other net a scalar wire, one line per instance with named pins.
#include <string>

#include "design/netlist.h"

namespace ebcml::design {

std::string write_verilog(const Netlist& n);

}  // namespace ebcml::design
