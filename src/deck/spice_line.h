#pragma once
// SPICE element and source lines, formatted in one place for every testbench builder (cells/,
// char/, nm/, divider/). A line is returned without its newline. Names carry their element letter
// (VSUP, CL_Z_P, XDUT); values are numbers (format_double) or deck expressions in braces (brace()).
#include <string>
#include <vector>

namespace ebcml::deck {

// "{expr}": a deck expression evaluated from .param values.
std::string brace(const std::string& expr);

// "<name> <node>... <value>"
std::string element(const std::string& name, const std::vector<std::string>& nodes, const std::string& value);

// Two-terminal elements: V (independent voltage source; value a DC level or a source function such
// as PWL(...)), C and R.
std::string vsource(const std::string& name, const std::string& pos, const std::string& neg, const std::string& value);
std::string vsource(const std::string& name, const std::string& pos, const std::string& neg, double volts);
std::string capacitor(const std::string& name, const std::string& a, const std::string& b, const std::string& value);
std::string capacitor(const std::string& name, const std::string& a, const std::string& b, double farads);
std::string resistor(const std::string& name, const std::string& a, const std::string& b, double ohms);

// Behavioural voltage source: "<name> <pos> <neg> V = <expr>".
std::string bsource_v(const std::string& name, const std::string& pos, const std::string& neg, const std::string& expr);

// Subcircuit instance: "<name> <node>... <subckt>" and, when given, " <params>".
std::string instance(const std::string& name, const std::vector<std::string>& nodes, const std::string& subckt,
                     const std::string& params = "");

}  // namespace ebcml::deck
