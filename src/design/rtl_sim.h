#pragma once
// The reference of the function check: the RTL simulated by Icarus Verilog (iverilog + vvp) over the
// stimulus (tcl/design_tb.v), its outputs after every rising clock edge. A compile or run failure
// is an Error naming the RTL and the log; so is an RTL with a combinational loop (Yosys's check,
// tcl/design_rtl_check.tcl), which would keep vvp at one instant without end.
#include <string>
#include <vector>

#include "design/netlist.h"
#include "design/stimulus.h"

namespace ebcml::design {

struct Expected {
  std::vector<std::string> outputs;       // output port bit nets
  std::vector<std::vector<bool>> values;  // values[k][j]: output j after edge k
  std::string log;                        // vvp output file
};

Expected simulate_rtl(const std::string& rtl, const Netlist& n, const std::string& clock_port, const Stimulus& s,
                      const std::string& work_dir);

// The EBC_CYCLE lines of the testbench's output (public for the tests).
std::vector<std::vector<bool>> parse_cycles(const std::string& out, int cycles, size_t bits, const std::string& where);

}  // namespace ebcml::design
