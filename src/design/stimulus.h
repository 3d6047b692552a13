#pragma once
// The input vectors of a design run, one per clock cycle, shared by the RTL simulation and the
// transistor-level deck: every input port bit except the clock gets a pseudo-random value per cycle
// (xorshift32 from a fixed seed, so a run is repeatable and its decks cache), applied before the
// rising edge that ends its cycle.
#include <cstdint>
#include <string>
#include <vector>

#include "design/netlist.h"

namespace ebcml::design {

struct Stimulus {
  int cycles = 0;
  std::vector<std::string> inputs;        // input port bit nets (not the clock)
  std::vector<std::vector<bool>> values;  // values[k][i]: input i during cycle k (before edge k)
};

Stimulus make_stimulus(const Netlist& n, const std::string& clock_port, int cycles, std::uint32_t seed = 0x2545F491u);

}  // namespace ebcml::design
