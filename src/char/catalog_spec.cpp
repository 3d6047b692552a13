#include "char/catalog_spec.h"

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::chr {

cells::LogicLevels pin_levels(const cells::Cell& cell, const std::string& pin, double vsup_v, double vswing_v) {
  auto it = cell.input_levels.find(pin);
  const double shift = (it != cell.input_levels.end() && it->second == "lower") ? cell.family.level_shift_v : 0.0;
  // Each side of a pair moves by Vswing/2 (eq. 2.43: Vswing is the differential swing).
  return {vsup_v - shift - vswing_v / 2, vsup_v - shift};
}

cells::CellSpec catalog_cell_spec(const cells::Cell& cell, const kit::Corner& corner, const sizing::SizedPoint& bias) {
  const double vsup = cell.bipolar() ? corner.vcc_v : corner.vdd_v;
  if (!(bias.vswing_v > 0))
    throw Error(2204, fmt::format("{}: cell {} at {}: no measured swing from the bias run", cell.netlist, cell.name,
                            corner.name));
  cells::CellSpec c;
  c.name = cell.name;
  c.subckt = cell.subckt;
  c.netlist = cell.netlist;
  c.ports = cell.ports;
  c.supplies_v = {{cell.family.supply, vsup}, {"VSS", 0.0}};
  for (auto& port : cell.ports) {
    if (port == "VBN" || port == "VBS") {
      auto it = bias.params.find(port == "VBN" ? "vbn" : "vbs");
      if (it == bias.params.end())
        throw Error(2205, fmt::format("{}: cell {}: the bias run gave no {}", cell.netlist, cell.name, port));
      c.bias_v[port] = it->second;
    }
    // PMOS loads of the bipolar latch: gate at VCC - 1.2 V (cells/cml_latch_p.sp, cells/testbench.cpp).
    if (port == "VBP") c.bias_v[port] = vsup - 1.2;
  }
  // What a cell of this family outputs at this corner: the upper levels at the measured swing (the
  // level shifter: the lower ones).
  c.in_levels = pin_levels(cell, "", vsup, bias.vswing_v);
  c.out_levels = c.in_levels;
  if (cell.output_level == "lower") c.out_levels = {c.in_levels.low_v - cell.family.level_shift_v,
                                                    c.in_levels.high_v - cell.family.level_shift_v};
  for (auto& in : cell.inputs) {
    cells::PinSpec p;
    p.name = in;
    p.input = true;
    p.clock = !cell.sequential.empty() && in == cell.clock;
    p.differential = true;
    p.node_p = in + "_P";
    p.node_n = in + "_N";
    p.levels = pin_levels(cell, in, vsup, bias.vswing_v);
    c.pins.push_back(p);
  }
  for (auto& [out, function] : cell.outputs) {
    cells::PinSpec p;
    p.name = out;
    p.input = false;
    p.differential = true;
    // An inverter is the buffer with its output pair swapped (cells.yaml swap_outputs).
    p.node_p = out + (cell.swap_outputs ? "_N" : "_P");
    p.node_n = out + (cell.swap_outputs ? "_P" : "_N");
    c.pins.push_back(p);
    c.functions[out] = function;
  }
  c.sequential = cell.sequential;
  c.clock_pin = cell.clock;
  c.data_pin = cell.data;
  return c;
}

}  // namespace ebcml::chr
