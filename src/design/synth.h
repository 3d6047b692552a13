#pragma once
// Synthesis of an RTL design onto our Liberty with Yosys (tcl/design_synth.tcl: synth, dfflibmap
// -liberty, abc -liberty, the npn13G2, level-shifter, PMOS-load and follower cells kept out by
// dont_use), or the reading of a hand-written netlist of library cells as it is
// (tcl/design_read.tcl). Either way the result is Yosys JSON read into a design::Netlist. Any Yosys
// warning or error is an Error naming the script's log.
#include <string>

#include "design/netlist.h"

namespace ebcml::design {

struct SynthResult {
  Netlist netlist;
  std::string mapped_v;  // Yosys' own mapped Verilog ("" when read as is)
  std::string json;
  std::string log;       // Yosys output file
};

SynthResult synthesize(const std::string& rtl, const std::string& top, const std::string& lib, const std::string& work_dir);
SynthResult read_netlist(const std::string& netlist_v, const std::string& top, const std::string& work_dir);

// The first module name of a Verilog file (the default top).
std::string first_module(const std::string& verilog_path);

}  // namespace ebcml::design
