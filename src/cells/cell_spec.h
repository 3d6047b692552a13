#pragma once
// A cell as the characterizer sees it: which netlist and subckt, the port order, which ports form a
// logical pin (a differential pair X_P/X_N, or one single-ended node for the kit's CMOS cells), the
// supplies and bias ports, and the logic levels that drive and read the pins.
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ebcml::cells {

struct LogicLevels {
  // Single-ended: low/high rails. Differential: each side swings between low and high, in
  // opposite directions; the logical value is the sign of v(P) - v(N).
  double low_v = 0.0;
  double high_v = 1.2;
};

struct PinSpec {
  std::string name;  // logical (Liberty) pin name: A, CK, Z, Q
  bool input = true;
  bool clock = false;
  bool differential = false;
  std::string node_p;  // the netlist port: X_P (differential) or X (single-ended)
  std::string node_n;  // X_N for a differential pin, "" otherwise
  // Levels of this pin when they differ from the cell's in_levels / out_levels: an SCL cell's
  // lower-level inputs sit level_shift_v below its upper ones (cells/cells.yaml).
  std::optional<LogicLevels> levels;
};

struct CellSpec {
  std::string name;       // Liberty cell name
  std::string subckt;     // .subckt name in the netlist
  std::string netlist;    // absolute path of the file defining it
  std::vector<std::string> ports;  // subckt port order
  std::vector<PinSpec> pins;
  std::map<std::string, double> supplies_v;  // port -> DC voltage (VDD, VSS, VCC)
  std::map<std::string, double> bias_v;      // bias port -> DC voltage (tail-current gate/base)
  LogicLevels in_levels;   // how inputs are driven
  LogicLevels out_levels;  // what a full output swing is (for thresholds and slews)
  std::map<std::string, std::string> functions;  // output pin -> Liberty function
  // Sequential behaviour: "ff" (rising edge on clock) or "latch" (transparent while clock high),
  // or "" for combinational cells.
  std::string sequential;
  std::string clock_pin, data_pin;
  std::string reset_pin;  // active-low async reset (kit's dfrbp), "" if none

  const PinSpec& pin(const std::string& n) const;
};

}  // namespace ebcml::cells
