#pragma once
// Reads a Liberty file (the kit's shipped sg13g2_stdcell_*.lib) into groups and attributes, and
// answers the questions the kit reference asks: the tables of a timing group (converted to SI with
// the library's time_unit and capacitive_load_unit, oriented by their lu_table_template variables),
// pin directions, functions, capacitances and the ff/latch group. Used ONLY to compare our
// measurements against the shipped values, never as a source of our numbers.
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "liberty/model.h"

namespace ebcml::liberty {

struct Group {
  std::string type;                  // library, cell, pin, timing, cell_rise, ...
  std::vector<std::string> args;     // cell (sg13g2_inv_1) -> {"sg13g2_inv_1"}
  std::vector<std::pair<std::string, std::string>> simple;  // name : value (quotes removed)
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // name (a, b, ...)
  std::vector<std::shared_ptr<Group>> groups;
  int line = 0;

  std::optional<std::string> attr(const std::string& name) const;
  std::optional<std::vector<std::string>> complex_attr(const std::string& name) const;
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& arg) const;
};

struct RefTable {
  std::string variable_1, variable_2;  // from the lu_table_template
  Table table;                         // SI: s for times, F for capacitances
};

struct RefTiming {
  std::string related_pin, timing_type, timing_sense, when;
  std::map<std::string, RefTable> tables;  // cell_rise, rise_transition, rise_constraint, ...
};

class LibertyFile {
 public:
  static LibertyFile read(const std::string& path);  // throws Error naming path:line

  const std::string& path() const { return path_; }
  const Group& library() const { return *root_; }
  const Group& cell(const std::string& name) const;  // throws Error naming the file
  const Group& pin(const std::string& cell, const std::string& pin) const;
  std::vector<RefTiming> timings(const std::string& cell, const std::string& pin) const;
  std::optional<double> capacitance_f(const std::string& cell, const std::string& pin) const;
  double time_unit_s() const { return time_s_; }
  double cap_unit_f() const { return cap_f_; }

 private:
  std::string path_;
  std::shared_ptr<Group> root_;
  double time_s_ = 1e-9, cap_f_ = 1e-12;
  std::map<std::string, std::pair<std::string, std::string>> templates_;  // name -> variables
  RefTable table_of(const Group& g, const std::string& where) const;
};

// "5, 20, 60" -> {5, 20, 60} (an index_N or a values row, in library units); Error naming where, also
// for inf, nan or a value beyond defaults::kLibertyValue.
std::vector<double> number_list(const std::string& text, const std::string& where);

// "1ns" -> 1e-9, "1ps" -> 1e-12; (1,pf) -> 1e-12 F.
double time_unit_seconds(const std::string& text, const std::string& where);
double cap_unit_farads(const std::vector<std::string>& args, const std::string& where);

}  // namespace ebcml::liberty
