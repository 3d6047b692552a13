#pragma once
// The element lines that connect a CellSpec to a testbench: supplies and bias, static side inputs,
// the two nodes of a logical pin and their voltages for logic 0 and 1, loads and the reference
// node of a single-ended output. A differential pin X is the pair X_P/X_N whose value is the sign
// of v(X_P) - v(X_N); a single-ended pin is read against a reference node held at mid-level, so
// that every deck measures the same quantity v(P) - v(N) for both kinds (DESIGN.md, conventions).
#include <map>
#include <string>

#include "cells/cell_spec.h"

namespace ebcml::chr {

struct SideLevels {
  double v0 = 0.0;  // volts when the pin's logic value is 0
  double v1 = 0.0;  // volts when it is 1
};

struct PinNodes {
  std::string p, n;  // n: X_N, or the reference node ebc_ref_<pin> of a single-ended pin
  SideLevels lp, ln;
  bool differential = false;
};

// Nets carry the port names; every port of the subckt must be a supply, a bias or a pin node.
std::string port_list(const cells::CellSpec& c);
void check_ports(const cells::CellSpec& c);  // throws Error naming the netlist and the stray port

PinNodes input_nodes(const cells::CellSpec& c, const cells::PinSpec& p);
PinNodes output_nodes(const cells::CellSpec& c, const cells::PinSpec& p);
// v(P) - v(N) of the pin runs from -amplitude to +amplitude between its logic levels (V).
double input_amplitude_v(const PinNodes& n);

std::string supply_lines(const cells::CellSpec& c);
// DC sources holding the listed input pins at logic values.
std::string static_lines(const cells::CellSpec& c, const std::map<std::string, bool>& values);
// `param` (a .param name such as cl) on every side of every output pin.
std::string load_lines(const cells::CellSpec& c, const std::string& param);
// Sources holding the reference node of every single-ended output at mid-level.
std::string reference_lines(const cells::CellSpec& c);

// "A=1 B=0" for messages and deck comments; "none" when empty.
std::string state_label(const std::map<std::string, bool>& values);

}  // namespace ebcml::chr
