#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::liberty {
namespace {

// %.6g keeps six significant digits; a nonzero value never prints as 0. -0 prints as 0.
std::string num(double v, const std::string& where) {
  if (!std::isfinite(v)) throw Error(2421, fmt::format("liberty {}: value is not finite ({})", where, v));
  if (v == 0.0) return "0";
  return fmt::format("{:.6g}", v);
}

// A string attribute's text: no double quote or line break inside.
std::string quoted(const std::string& text) {
  std::string t;
  for (char ch : text) t += ch == '"' ? '\'' : (ch == '\n' ? ' ' : ch);
  return t;
}

std::string comment(const std::string& text) {
  std::string t = text;
  for (size_t p; (p = t.find("*/")) != std::string::npos;) t.replace(p, 2, "* /");
  return t;
}

enum class Kind { delay, constraint, power };

// ABC's Liberty reader needs index_1/index_2 in every lu_table_template (it crashed reading tables
// whose template had none), so a template is one grid: kind + index values. The first grid of a
// shape is delay_template_AxB, further grids of that shape get _2, _3, ...
struct Templates {
  struct Entry {
    std::string name;
    Kind kind;
    std::string index_1, index_2;  // as written, in library units
  };
  std::vector<Entry> entries;
  std::map<std::string, size_t> by_key;

  static std::string shape(Kind k, const Table& t) {
    std::string base = k == Kind::delay ? "delay_template_" : k == Kind::power ? "power_template_" : "constraint_template_";
    if (t.index_2.empty()) return fmt::format("{}{}", base, t.index_1.size());
    return fmt::format("{}{}x{}", base, t.index_1.size(), t.index_2.size());
  }
  static std::string key(Kind k, const std::string& i1, const std::string& i2) {
    return fmt::format("{}|{}|{}", k == Kind::delay ? 'd' : k == Kind::power ? 'p' : 'c', i1, i2);
  }
  const std::string& add(Kind k, const Table& t, const std::string& i1, const std::string& i2) {
    auto [it, fresh] = by_key.emplace(key(k, i1, i2), entries.size());
    if (fresh) {
      std::string base = shape(k, t), name = base;
      for (int n = 2; std::any_of(entries.begin(), entries.end(), [&](auto& e) { return e.name == name; }); ++n)
        name = fmt::format("{}_{}", base, n);
      entries.push_back({name, k, i1, i2});
    }
    return entries[it->second].name;
  }
};

void check_table(const Table& t, const std::string& where) {
  if (t.index_1.empty()) throw Error(2422, fmt::format("liberty {}: table has an empty index_1", where));
  size_t cols = t.index_2.empty() ? t.index_1.size() : t.index_2.size();
  size_t rows = t.index_2.empty() ? 1 : t.index_1.size();
  if (t.values.size() != rows)
    throw Error(2423, fmt::format("liberty {}: table has {} rows, index_1 needs {}", where, t.values.size(), rows));
  for (auto& r : t.values)
    if (r.size() != cols)
      throw Error(2424, fmt::format("liberty {}: table row has {} values, index needs {}", where, r.size(), cols));
}

std::string join(const std::vector<double>& v, double scale, const std::string& where) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + num(v[i] * scale, where);
  return s;
}

struct Out {
  std::string s;
  void line(int depth, const std::string& text) { s += std::string(2 * depth, ' ') + text + "\n"; }
};

void write_table(Out& o, Templates& tp, int d, const char* group, Kind k, const Table& t, const std::string& where) {
  std::string w = where + " " + group;
  check_table(t, w);
  // delay and power index_2 is the output load; power values are energies
  double s2 = k == Kind::constraint ? kTimeUnitPerS : kCapUnitPerF;
  double sv = k == Kind::power ? kEnergyUnitPerJ : kTimeUnitPerS;
  std::string i1 = join(t.index_1, kTimeUnitPerS, w), i2 = join(t.index_2, s2, w);
  o.line(d, fmt::format("{} ({}) {{", group, tp.add(k, t, i1, i2)));
  o.line(d + 1, fmt::format("index_1 (\"{}\");", i1));
  if (!t.index_2.empty()) o.line(d + 1, fmt::format("index_2 (\"{}\");", i2));
  std::string pad(2 * (d + 1) + 8, ' ');
  std::string vals = "values (";
  for (size_t r = 0; r < t.values.size(); ++r) {
    if (r) vals += ", \\\n" + pad;
    vals += "\"" + join(t.values[r], sv, w) + "\"";
  }
  o.line(d + 1, vals + ");");
  o.line(d, "}");
}

void write_sequential(Out& o, const Sequential& q, const std::string& where) {
  if (q.kind == "ff") {
    if (q.clocked_on.empty() || q.next_state.empty())
      throw Error(2425, fmt::format("liberty {}: ff needs clocked_on and next_state", where));
    o.line(2, "ff (IQ,IQN) {");
    o.line(3, fmt::format("clocked_on : \"{}\";", q.clocked_on));
    o.line(3, fmt::format("next_state : \"{}\";", q.next_state));
  } else if (q.kind == "latch") {
    if (q.enable.empty() || q.data_in.empty())
      throw Error(2426, fmt::format("liberty {}: latch needs enable and data_in", where));
    o.line(2, "latch (IQ,IQN) {");
    o.line(3, fmt::format("enable : \"{}\";", q.enable));
    o.line(3, fmt::format("data_in : \"{}\";", q.data_in));
  } else {
    throw Error(2427, fmt::format("liberty {}: sequential kind '{}' is neither ff nor latch", where, q.kind));
  }
  if (!q.clear.empty()) o.line(3, fmt::format("clear : \"{}\";", q.clear));
  if (!q.preset.empty()) o.line(3, fmt::format("preset : \"{}\";", q.preset));
  o.line(2, "}");
}

void write_arc(Out& o, Templates& tp, const TimingArc& a, const std::string& where) {
  if (a.related_pin.empty()) throw Error(2428, fmt::format("liberty {}: timing arc without related_pin", where));
  std::string w = fmt::format("{} arc from {}", where, a.related_pin);
  o.line(3, "timing () {");
  o.line(4, fmt::format("related_pin : \"{}\";", a.related_pin));
  if (!a.timing_sense.empty()) o.line(4, fmt::format("timing_sense : {};", a.timing_sense));
  if (!a.timing_type.empty()) o.line(4, fmt::format("timing_type : {};", a.timing_type));
  if (!a.when.empty()) o.line(4, fmt::format("when : \"{}\";", a.when));
  if (!a.negative_delay_reason.empty())
    o.line(4, fmt::format("{} : \"{}\";", kNegativeDelayReasonAttr, quoted(a.negative_delay_reason)));
  if (!a.remeasured.empty()) {
    const bool two_d = (a.cell_rise && !a.cell_rise->index_2.empty()) ||
                       (a.rise_constraint && !a.rise_constraint->index_2.empty()) ||
                       (a.fall_constraint && !a.fall_constraint->index_2.empty());
    o.line(4, fmt::format("{} : \"{}\";", kRemeasuredAttr, format_remeasured(a.remeasured, two_d)));
  }
  if (a.error_bound) {
    const auto& b = *a.error_bound;
    o.line(4, fmt::format("{} : {};", kInterpErrorPsAttr, num(b.worst_abs_s * kTimeUnitPerS, w)));
    if (b.worst_pct) o.line(4, fmt::format("{} : {};", kInterpErrorPctAttr, num(*b.worst_pct, w)));
    o.line(4, fmt::format("{} : {};", kRepeatabilityPsAttr, num(b.repeat_s * kTimeUnitPerS, w)));
    o.line(4, fmt::format("{} : {};", kErrorPointsAttr, b.points));
  }
  if (a.cell_rise) write_table(o, tp, 4, "cell_rise", Kind::delay, *a.cell_rise, w);
  if (a.cell_fall) write_table(o, tp, 4, "cell_fall", Kind::delay, *a.cell_fall, w);
  if (a.rise_transition) write_table(o, tp, 4, "rise_transition", Kind::delay, *a.rise_transition, w);
  if (a.fall_transition) write_table(o, tp, 4, "fall_transition", Kind::delay, *a.fall_transition, w);
  if (a.rise_constraint) write_table(o, tp, 4, "rise_constraint", Kind::constraint, *a.rise_constraint, w);
  if (a.fall_constraint) write_table(o, tp, 4, "fall_constraint", Kind::constraint, *a.fall_constraint, w);
  o.line(3, "}");
}

void write_internal_power(Out& o, Templates& tp, const InternalPower& p, const std::string& where) {
  if (p.related_pin.empty()) throw Error(2429, fmt::format("liberty {}: internal_power without related_pin", where));
  std::string w = fmt::format("{} internal_power from {}", where, p.related_pin);
  o.line(3, "internal_power () {");
  o.line(4, fmt::format("related_pin : \"{}\";", p.related_pin));
  if (!p.when.empty()) o.line(4, fmt::format("when : \"{}\";", p.when));
  if (p.rise_power) write_table(o, tp, 4, "rise_power", Kind::power, *p.rise_power, w);
  if (p.fall_power) write_table(o, tp, 4, "fall_power", Kind::power, *p.fall_power, w);
  o.line(3, "}");
}

void write_cell(Out& o, Templates& tp, const Library& lib, const Cell& c) {
  std::string where = "cell " + c.name;
  std::set<std::string> vmap, pg;
  for (auto& [n, v] : lib.voltage_map) vmap.insert(n);
  o.line(1, fmt::format("cell ({}) {{", c.name));
  for (auto& [k, v] : c.notes) o.line(2, fmt::format("/* {} = {} */", comment(k), comment(v)));
  o.line(2, fmt::format("area : {};", num(c.area_um2, where + " area")));
  if (c.dont_use) o.line(2, "dont_use : true;");
  o.line(2, fmt::format("cell_leakage_power : {};", num(c.leakage_power_w * kPowerUnitPerW, where + " leakage")));
  for (auto& l : c.leakage) {
    o.line(2, "leakage_power () {");
    if (!l.when.empty()) o.line(3, fmt::format("when : \"{}\";", l.when));
    o.line(3, fmt::format("value : {};", num(l.power_w * kPowerUnitPerW, where + " leakage_power")));
    o.line(2, "}");
  }
  for (auto& g : c.pg_pins) {
    if (!vmap.count(g.voltage_name))
      throw Error(2430, fmt::format("liberty {}: pg_pin {} names voltage '{}' that is not in voltage_map", where, g.name,
                              g.voltage_name));
    pg.insert(g.name);
    o.line(2, fmt::format("pg_pin ({}) {{", g.name));
    o.line(3, fmt::format("voltage_name : {};", g.voltage_name));
    o.line(3, fmt::format("pg_type : {};", g.pg_type));
    o.line(2, "}");
  }
  if (c.sequential) write_sequential(o, *c.sequential, where);
  for (auto& p : c.pins) {
    std::string pw = where + " pin " + p.name;
    o.line(2, fmt::format("pin ({}) {{", p.name));
    o.line(3, fmt::format("direction : {};", p.direction));
    if (p.clock) o.line(3, "clock : true;");
    if (p.direction == "input" || p.capacitance_f != 0.0)
      o.line(3, fmt::format("capacitance : {};", num(p.capacitance_f * kCapUnitPerF, pw + " capacitance")));
    if (p.rise_capacitance_f)
      o.line(3, fmt::format("rise_capacitance : {};", num(*p.rise_capacitance_f * kCapUnitPerF, pw + " rise_capacitance")));
    if (p.fall_capacitance_f)
      o.line(3, fmt::format("fall_capacitance : {};", num(*p.fall_capacitance_f * kCapUnitPerF, pw + " fall_capacitance")));
    if (p.max_transition_s)
      o.line(3, fmt::format("max_transition : {};", num(*p.max_transition_s * kTimeUnitPerS, pw + " max_transition")));
    if (p.max_capacitance_f)
      o.line(3, fmt::format("max_capacitance : {};", num(*p.max_capacitance_f * kCapUnitPerF, pw + " max_capacitance")));
    if (!p.function.empty()) o.line(3, fmt::format("function : \"{}\";", p.function));
    if (!c.pg_pins.empty()) {
      for (auto* rp : {&p.related_power_pin, &p.related_ground_pin})
        if (!pg.count(*rp))
          throw Error(2431, fmt::format("liberty {}: related pg pin '{}' is not a pg_pin of the cell", pw, *rp));
      o.line(3, fmt::format("related_power_pin : {};", p.related_power_pin));
      o.line(3, fmt::format("related_ground_pin : {};", p.related_ground_pin));
    }
    for (auto& a : p.timing) write_arc(o, tp, a, pw);
    for (auto& ip : p.internal_power) write_internal_power(o, tp, ip, pw);
    o.line(2, "}");
  }
  o.line(1, "}");
}

}  // namespace

std::string write_library(const Library& lib) {
  if (lib.name.empty()) throw Error(2432, "liberty: library has no name");
  Out o;
  o.line(0, "/*");
  for (auto& h : lib.header_comments) o.line(0, "  " + comment(h));
  o.line(0, "*/");
  o.line(0, fmt::format("library ({}) {{", lib.name));
  o.line(1, "delay_model : table_lookup;");
  o.line(1, "time_unit : \"1ps\";");
  o.line(1, "capacitive_load_unit (1,ff);");
  o.line(1, "voltage_unit : \"1V\";");
  o.line(1, "current_unit : \"1uA\";");
  o.line(1, "pulling_resistance_unit : \"1kohm\";");
  o.line(1, "leakage_power_unit : \"1nW\";");
  std::string w = "library " + lib.name;
  for (const char* e : {"rise", "fall"}) {
    o.line(1, fmt::format("input_threshold_pct_{} : {};", e, num(lib.input_threshold_pct, w)));
    o.line(1, fmt::format("output_threshold_pct_{} : {};", e, num(lib.output_threshold_pct, w)));
  }
  for (const char* e : {"rise", "fall"}) {
    o.line(1, fmt::format("slew_lower_threshold_pct_{} : {};", e, num(lib.slew_lower_pct, w)));
    o.line(1, fmt::format("slew_upper_threshold_pct_{} : {};", e, num(lib.slew_upper_pct, w)));
  }
  o.line(1, "slew_derate_from_library : 1;");
  if (lib.default_max_transition_s)
    o.line(1, fmt::format("default_max_transition : {};", num(*lib.default_max_transition_s * kTimeUnitPerS, w)));
  if (lib.default_max_capacitance_f)
    o.line(1, fmt::format("default_max_capacitance : {};", num(*lib.default_max_capacitance_f * kCapUnitPerF, w)));
  for (auto& d : arc_record_defines()) o.line(1, d);
  o.line(1, fmt::format("nom_process : {};", num(lib.nom_process, w)));
  o.line(1, fmt::format("nom_voltage : {};", num(lib.nom_voltage_v, w)));
  o.line(1, fmt::format("nom_temperature : {};", num(lib.nom_temperature_c, w)));
  if (!lib.corner.empty()) {
    o.line(1, fmt::format("operating_conditions ({}) {{", lib.corner));
    o.line(2, fmt::format("process : {};", num(lib.nom_process, w)));
    o.line(2, fmt::format("voltage : {};", num(lib.nom_voltage_v, w)));
    o.line(2, fmt::format("temperature : {};", num(lib.nom_temperature_c, w)));
    o.line(1, "}");
    o.line(1, fmt::format("default_operating_conditions : {};", lib.corner));
  }
  for (auto& [n, v] : lib.voltage_map) o.line(1, fmt::format("voltage_map ({}, {});", n, num(v, w + " voltage_map")));

  // Cells are written first so that the templates are exactly the grids the tables use.
  Templates tp;
  Out cells;
  for (auto& c : lib.cells) write_cell(cells, tp, lib, c);
  for (auto& e : tp.entries) {
    const bool power = e.kind == Kind::power;
    o.line(1, fmt::format("{} ({}) {{", power ? "power_lut_template" : "lu_table_template", e.name));
    o.line(2, power                   ? "variable_1 : input_transition_time;"
              : e.kind == Kind::delay ? "variable_1 : input_net_transition;"
                                      : "variable_1 : related_pin_transition;");
    if (!e.index_2.empty())
      o.line(2, e.kind == Kind::constraint ? "variable_2 : constrained_pin_transition;"
                                           : "variable_2 : total_output_net_capacitance;");
    o.line(2, fmt::format("index_1 (\"{}\");", e.index_1));
    if (!e.index_2.empty()) o.line(2, fmt::format("index_2 (\"{}\");", e.index_2));
    o.line(1, "}");
  }
  o.s += cells.s;
  o.line(0, "}");
  return o.s;
}

void write_library_file(const Library& lib, const std::string& path) { write_file_atomic(path, write_library(lib)); }

}  // namespace ebcml::liberty
