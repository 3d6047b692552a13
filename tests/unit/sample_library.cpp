#include "sample_library.h"

namespace ebcml::test {
namespace {

using namespace ebcml::liberty;

const std::vector<double> kSlew_s = {5e-12, 10e-12, 20e-12, 40e-12, 80e-12};
const std::vector<double> kLoad_f = {1e-15, 2e-15, 5e-15, 10e-15, 20e-15};
const std::vector<double> kConstraintSlew_s = {5e-12, 20e-12, 80e-12};

// Delay shape t = t0 + R*CL + k*tin (a first-order RC stage driven by a finite slew).
Table delay_table(double t0_s, double r_ohm, double k) {
  Table t{kSlew_s, kLoad_f, {}};
  for (double tin : kSlew_s) {
    std::vector<double> row;
    for (double cl : kLoad_f) row.push_back(t0_s + r_ohm * cl + k * tin);
    t.values.push_back(row);
  }
  return t;
}

// Constraint shape c = c0 + a*t_data + b*t_clk (index_1 = clock transition, index_2 = data transition).
Table constraint_table(double c0_s, double a, double b) {
  Table t{kConstraintSlew_s, kConstraintSlew_s, {}};
  for (double tclk : kConstraintSlew_s) {
    std::vector<double> row;
    for (double td : kConstraintSlew_s) row.push_back(c0_s + a * td + b * tclk);
    t.values.push_back(row);
  }
  return t;
}

TimingArc delay_arc(const std::string& from, const std::string& type, const std::string& sense, double t0_s) {
  TimingArc a;
  a.related_pin = from;
  a.timing_type = type;
  a.timing_sense = sense;
  a.cell_rise = delay_table(t0_s, 2000.0, 0.3);
  a.cell_fall = delay_table(t0_s * 1.1, 2000.0, 0.3);
  a.rise_transition = delay_table(2.0e-12, 4400.0, 0.1);
  a.fall_transition = delay_table(2.2e-12, 4400.0, 0.1);
  return a;
}

TimingArc constraint_arc(const std::string& clk, const std::string& type, double c0_s, double a, double b) {
  TimingArc t;
  t.related_pin = clk;
  t.timing_type = type;
  t.rise_constraint = constraint_table(c0_s, a, b);
  t.fall_constraint = constraint_table(c0_s * 1.2, a, b);
  return t;
}

Pin input(const std::string& name, double cap_f, const std::string& pwr = "VDD") {
  Pin p;
  p.name = name;
  p.direction = "input";
  p.capacitance_f = cap_f;
  p.rise_capacitance_f = 1.05 * cap_f;
  p.fall_capacitance_f = 0.95 * cap_f;
  p.max_transition_s = 80e-12;
  p.related_power_pin = pwr;
  return p;
}

Pin output(const std::string& name, const std::string& function, std::vector<TimingArc> arcs,
           const std::string& pwr = "VDD") {
  Pin p;
  p.name = name;
  p.direction = "output";
  p.function = function;
  p.max_capacitance_f = 20e-15;
  p.max_transition_s = 80e-12;
  p.related_power_pin = pwr;
  p.timing = std::move(arcs);
  // Energy per output edge above the static current: E = e0 + 0.1 x CL x (1 V)^2.
  for (auto& a : p.timing) {
    if (a.timing_type != "combinational") continue;
    InternalPower ip;
    ip.related_pin = a.related_pin;
    ip.when = a.when;
    Table e{kSlew_s, kLoad_f, {}};
    for (double tin : kSlew_s) {
      std::vector<double> row;
      for (double cl : kLoad_f) row.push_back(1e-15 + 0.01 * tin * 1e-3 + 0.1 * cl);
      e.values.push_back(row);
    }
    ip.rise_power = ip.fall_power = e;
    p.internal_power.push_back(ip);
  }
  return p;
}

Cell cell(const std::string& name, double area, double iss_a, double vdd_v, const std::string& pwr = "VDD") {
  Cell c;
  c.name = name;
  c.area_um2 = area;
  c.leakage_power_w = iss_a * vdd_v;  // tail current flows always
  c.leakage = {{"", iss_a * vdd_v}};
  c.pg_pins = {{pwr, pwr, "primary_power"}, {"VSS", "VSS", "primary_ground"}};
  c.notes = {{"Iss", "100uA"}, {"Vswing", "0.4V"}};
  return c;
}

Cell comb(const std::string& name, std::vector<std::string> ins, const std::string& function,
          const std::vector<std::string>& senses) {
  Cell c = cell(name, 10.0 + 5.0 * ins.size(), 100e-6, 1.2);
  std::vector<TimingArc> arcs;
  for (size_t i = 0; i < ins.size(); ++i) {
    c.pins.push_back(input(ins[i], 2e-15));
    arcs.push_back(delay_arc(ins[i], "combinational", senses[i], 12e-12 + 2e-12 * i));
  }
  c.pins.push_back(output("Z", function, arcs));
  return c;
}

// A latch transparent while CK is high: D->Q passes, CK rising opens, D is checked at CK falling.
Cell latch(const std::string& name, const std::string& pwr, double vdd_v) {
  Cell c = cell(name, 40.0, 200e-6, vdd_v, pwr);
  Sequential q;
  q.kind = "latch";
  q.enable = "CK";
  q.data_in = "D";
  c.sequential = q;
  Pin d = input("D", 2e-15, pwr);
  d.timing = {constraint_arc("CK", "setup_falling", 8e-12, 0.2, -0.1),
              constraint_arc("CK", "hold_falling", -3e-12, -0.1, 0.2)};
  Pin ck = input("CK", 3e-15, pwr);
  ck.clock = true;
  TimingArc mpw;
  mpw.related_pin = "CK";
  mpw.timing_type = "min_pulse_width";
  mpw.rise_constraint = Table{kConstraintSlew_s, {}, {{30e-12, 40e-12, 140e-12}}};
  ck.timing = {mpw};
  TimingArc ckq = delay_arc("CK", "rising_edge", "non_unate", 18e-12);
  ckq.error_bound = liberty::ArcErrorBound{0.4e-12, 1.2, 0.05e-12, 16};
  ckq.remeasured = {{"cell_rise", 0, 1}, {"cell_rise", 1, 1}};
  c.pins = {d, ck, output("Q", "IQ", {delay_arc("D", "combinational", "positive_unate", 15e-12), ckq}, pwr)};
  c.dont_use = pwr == "VCC";
  return c;
}

Cell dff() {
  Cell c = cell("scl_dff", 80.0, 400e-6, 1.2);
  Sequential q;
  q.kind = "ff";
  q.clocked_on = "CK";
  q.next_state = "D";
  c.sequential = q;
  Pin d = input("D", 2e-15);
  d.timing = {constraint_arc("CK", "setup_rising", 10e-12, 0.2, -0.1),
              constraint_arc("CK", "hold_rising", -4e-12, -0.1, 0.2)};
  Pin ck = input("CK", 3e-15);
  ck.clock = true;
  c.pins = {d, ck, output("Q", "IQ", {delay_arc("CK", "rising_edge", "non_unate", 25e-12)})};
  return c;
}

}  // namespace

Library sample_library() {
  Library lib;
  lib.name = "ebcml_test_tt_1p20V_25C";
  lib.corner = "tt_1p20V_25C";
  lib.voltage_map = {{"VDD", 1.2}, {"VSS", 0.0}, {"VCC", 2.5}};
  lib.default_max_transition_s = 80e-12;
  lib.default_max_capacitance_f = 20e-15;
  lib.header_comments = {"ebcml writer test library: RC-shaped tables, not characterisation data",
                         "Differential pins: pair A_P/A_N is pin A, value = sign of v(A_P) - v(A_N)"};
  lib.cells = {comb("scl_buf", {"A"}, "A", {"positive_unate"}),
               comb("scl_inv", {"A"}, "!A", {"negative_unate"}),
               comb("scl_and2", {"A", "B"}, "(A&B)", {"positive_unate", "positive_unate"}),
               comb("scl_xor2", {"A", "B"}, "(A^B)", {"non_unate", "non_unate"}),
               comb("scl_mux2", {"A", "B", "S"}, "((A&!S)|(B&S))", {"positive_unate", "positive_unate", "non_unate"}),
               latch("scl_dlatch", "VDD", 1.2),
               dff(),
               latch("cml_latch", "VCC", 2.5)};
  return lib;
}

}  // namespace ebcml::test
