#pragma once
// cells::CellSpec of a kit standard cell (sg13g2_*): ports from the .subckt line of the kit's SPICE
// netlist, pins, directions, functions and the ff/latch group from the kit's Liberty (the cell's
// logic, not its numbers), supplies at the corner's VDD. Single-ended pins, rails as logic levels.
#include <string>

#include "cells/cell_spec.h"
#include "liberty/reader.h"

namespace ebcml::chr {

cells::CellSpec kit_cell_spec(const std::string& spice_path, const liberty::LibertyFile& lib, const std::string& cell,
                       double vdd_v);

// The .subckt port list of `subckt` in a SPICE file; throws Error naming the file when absent.
std::vector<std::string> subckt_ports(const std::string& spice_path, const std::string& subckt);

}  // namespace ebcml::chr
