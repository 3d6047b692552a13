#pragma once
// The cell set of cells/cells.yaml, checked against the netlists: every cell has a netlist file
// whose .subckt has exactly the ports cells.yaml lists, every logical pin X has its pair X_P/X_N.
// A malformed netlist, a missing pin or a cell without a netlist is an error naming the file.
#include <map>
#include <string>
#include <vector>

namespace ebcml::cells {

struct Family {
  std::string name;    // scl, cml
  std::string supply;  // VDD, VCC
  double vswing_v = 0.6;  // differential swing, eq. 2.43 / 2.9
  double av = 2.0;
  double nm_v = 0.0;
  double level_shift_v = 0.0;  // lower-level inputs sit this much below upper ones
  double iss_a = 200e-6;       // nominal bias for the Liberty tables
  std::string reason;
};

struct Cell {
  std::string name;
  std::string kind;    // scl_buf, scl_inv, scl_buf_sf, scl_ls, scl_mux2, scl_xor2, scl_and2, scl_dlatch, scl_dff, cml_latch
  std::string load;    // pmos, rppd
  std::string netlist; // absolute path
  std::string subckt;  // subckt name inside the netlist
  bool swap_outputs = false;  // an inverter is a buffer with its outputs swapped
  std::vector<std::string> ports;
  std::map<std::string, std::string> input_levels;  // pin -> upper/lower (in port order of first appearance)
  std::vector<std::string> inputs;                  // logical input pins in port order
  std::map<std::string, std::string> outputs;       // pin -> Liberty function
  std::string output_level = "upper";               // the levels every output gives: upper or lower
  std::vector<std::string> tails;                   // tail device instances (for their current)
  std::vector<std::string> follower_tails;
  std::string sequential;  // "", "latch", "ff"
  std::string clock, data;
  std::map<std::string, double> default_params;  // the subckt's parameter defaults
  // The sizer's layout of MOS devices: 0 = one finger each (its own); > 0 = fingers of this width, as
  // the library's netlists were drawn (ng ~ W / 2 um), for a fit that must describe those netlists
  // (the latch model's MUX, char/latch_c2q_model.h). Not read from cells.yaml.
  double finger_w_m = 0;
  Family family;  // copied from the catalog's families; av replaced by the cell's own (cells.yaml av)
  std::string av_reason;  // why the cell has its own av ("" when it has the family's)
  std::string error;  // load_catalog(keep_going): why this cell cannot be used ("" when it can)

  bool bipolar() const { return family.name == "cml"; }
};

struct Catalog {
  std::string path;  // cells.yaml
  std::map<std::string, Family> families;
  std::vector<Cell> cells;

  const Cell& cell(const std::string& name) const;
};

// keep_going: a cell whose entry or netlist is wrong stays in the list with `error` set (the
// catalog's own structure, families and cells map, must still be right); otherwise that is an Error.
Catalog load_catalog(const std::string& yaml_path, bool keep_going = false);
std::string default_catalog_path();  // <project>/cells/cells.yaml

// Parses a one-subckt netlist file: name, ports, parameter defaults. Throws Error naming the file
// and line when it is not one well-formed .subckt ... .ends.
struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::map<std::string, double> params;
};
Subckt parse_subckt_file(const std::string& path);

// The statements of a netlist file: continuation lines joined, comments dropped, each with the line
// it starts on. Error naming the file:line of a continuation before any statement.
std::vector<std::pair<int, std::string>> logical_lines(const std::string& path);

// A device parameter in a cell's netlist: a number, or {name} / 'name' / name of a subckt default.
// Error naming the netlist and `where` otherwise.
double param_value(const Cell& cell, const std::string& text, const std::string& where);

// Rewrites the default values of the .subckt's parameters in place (the netlist's defaults are the
// sized nominal point); parameters not in the file are ignored.
void update_subckt_defaults(const std::string& path, const std::map<std::string, double>& values);

}  // namespace ebcml::cells
