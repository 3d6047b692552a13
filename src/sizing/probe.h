#pragma once
// Where a cell kind is measured when it is sized: the input under test, the state of its other
// inputs, and the output pair (an internal pair for the flip-flop, whose master is measured).
#include <map>
#include <string>

#include "cells/catalog.h"

namespace ebcml::sizing {

struct Probe {
  std::string pin;                        // input driven around its threshold
  std::map<std::string, int> held;        // other inputs and their logic values
  std::string out_p, out_n;               // nodes of the output pair in the testbench
  // Devices that conduct when the input under test is high: the upper and (two-level cells) lower
  // switching transistors; their Vds - Vdsat and the tail's is the stack headroom.
  std::string upper_on, lower_on;
};

Probe probe_for(const cells::Cell& c);

}  // namespace ebcml::sizing
