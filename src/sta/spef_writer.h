#pragma once
// SPEF (IEEE 1481) of simple lumped wires, as OpenSTA reads them: per net the pins it connects
// (*CONN), one ground capacitance at a node (*CAP) and resistors between nodes (*RES). Units are
// written as 1 PS / 1 FF / 1 OHM; pin capacitances are not included (*DESIGN_FLOW "PIN_CAP NONE").
// Without *RES OpenSTA leaves the load pins unannotated, so every load gets a resistor from the
// capacitance node.
#include <string>
#include <vector>

namespace ebcml::sta {

struct SpefConn {
  std::string pin;  // "inst:PIN" or a port name
  bool port = false;
  char dir = 'I';   // I, O, B
};

struct SpefRes {
  std::string a, b;  // node names: "inst:PIN", a port, or "net:k"
  double ohm = 0;
};

struct SpefNet {
  std::string name;
  std::vector<SpefConn> conns;
  std::string cap_node;  // where the lumped capacitance sits ("" with cap_f = 0: none)
  double cap_f = 0;      // total wire capacitance of the net
  std::vector<SpefRes> res;
};

struct Spef {
  std::string design;
  std::string program = "ebcml";
  std::vector<SpefConn> ports;  // the module's ports and their directions
  std::vector<SpefNet> nets;
};

// Throws Error when a net has a resistor on a node that is neither one of its pins nor its own.
std::string write_spef(const Spef& s);

}  // namespace ebcml::sta
