#pragma once
// Reads the netlist Yosys writes with `write_json` (a flattened module of library cells) into a
// design::Netlist: ports and their bits, cell instances (renamed u<k> in Yosys' order) with their
// pin connections, and the RTL initial values (the `init` attribute Yosys keeps on register nets).
// A constant or undriven bit on a cell pin, a cell that is not a library cell, or a top module
// missing from the file is an Error naming the JSON file.
#include <string>

#include "design/netlist.h"

namespace ebcml::design {

Netlist read_yosys_json(const std::string& json_path, const std::string& top);

}  // namespace ebcml::design
