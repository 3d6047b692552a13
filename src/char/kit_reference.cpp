#include "char/kit_reference.h"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

#include "char/logic_function.h"
#include "defaults.h"
#include "util/error.h"
#include "util/median.h"

namespace ebcml::chr {

namespace {

bool same_index(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (size_t i = 0; i < a.size(); ++i)
    // gate: kitref.same_index
    if (std::abs(a[i] - b[i]) > kSameIndexRel * std::max(std::abs(a[i]), std::abs(b[i]))) return false;
  return true;
}

liberty::Table transpose(const liberty::Table& t) {
  liberty::Table r;
  r.index_1 = t.index_2;
  r.index_2 = t.index_1;
  r.values.assign(t.index_2.size(), std::vector<double>(t.index_1.size(), 0.0));
  for (size_t i = 0; i < t.index_1.size(); ++i)
    for (size_t j = 0; j < t.index_2.size(); ++j) r.values[j][i] = t.values[i][j];
  return r;
}

}  // namespace

bool same_condition(const std::string& a, const std::string& b) {
  if (a.empty() || b.empty()) return a.empty() && b.empty();
  LogicFunction fa(a, "when"), fb(b, "when");
  std::vector<std::string> vars = fa.variables();
  for (auto& v : fb.variables())
    if (std::find(vars.begin(), vars.end(), v) == vars.end()) vars.push_back(v);
  for (unsigned m = 0; m < (1u << vars.size()); ++m) {
    std::map<std::string, bool> s;
    for (size_t i = 0; i < vars.size(); ++i) s[vars[i]] = (m >> i) & 1u;
    if (fa.eval(s) != fb.eval(s)) return false;
  }
  return true;
}

KitGrids kit_grids(const liberty::LibertyFile& lib, const std::string& cell) {
  KitGrids g;
  for (auto* p : lib.cell(cell).children("pin")) {
    for (auto& t : lib.timings(cell, p->args.at(0))) {
      if (g.transitions_s.empty() && t.tables.count("cell_rise")) {
        const auto& r = t.tables.at("cell_rise");
        if (r.variable_1 != "input_net_transition" || r.variable_2 != "total_output_net_capacitance")
          throw Error(2252, fmt::format("{}: cell {}: delay template variables {}, {} not handled", lib.path(), cell,
                                  r.variable_1, r.variable_2));
        g.transitions_s = r.table.index_1;
        g.loads_f = r.table.index_2;
      }
      if (g.constraint_data_s.empty() && t.timing_type.rfind("setup_", 0) == 0 && t.tables.count("rise_constraint")) {
        const auto& r = t.tables.at("rise_constraint");
        if (r.variable_1 == "constrained_pin_transition" && r.variable_2 == "related_pin_transition") {
          g.constraint_data_s = r.table.index_1;
          g.constraint_clock_s = r.table.index_2;
        } else if (r.variable_1 == "related_pin_transition" && r.variable_2 == "constrained_pin_transition") {
          g.constraint_clock_s = r.table.index_1;
          g.constraint_data_s = r.table.index_2;
        } else {
          throw Error(2253, fmt::format("{}: cell {}: constraint template variables {}, {} not handled", lib.path(), cell,
                                  r.variable_1, r.variable_2));
        }
      }
    }
  }
  if (g.transitions_s.empty()) throw Error(2254, fmt::format("{}: cell {} has no cell_rise table", lib.path(), cell));
  return g;
}

bool kit_median_within(double median_pct, const std::string& netlist) {
  if (netlist == "plain") return median_pct <= defaults::kKitrefMedianBoundPct;  // gate: kitref.plain_median
  return median_pct <= defaults::kKitrefExtractedMedianBoundPct;                // gate: kitref.extracted_median
}

TableComparison compare_table(const liberty::Table& o, const liberty::RefTable& rt, bool constraint,
                              const std::string& where) {
  TableComparison c;
  c.table = where;
  c.constraint = constraint;
  liberty::Table k = rt.table;
  // 2-D constraint tables: ours index_1 = related; a 1-D table (min_pulse_width) stays as it is.
  if (rt.variable_1 == "constrained_pin_transition" && !k.index_2.empty()) k = transpose(k);
  // Ours may cover only the first entries of each index (KitOptions::max_grid): compare those.
  auto prefix = [](const std::vector<double>& a, const std::vector<double>& b) {
    return b.size() < a.size() && same_index(std::vector<double>(a.begin(), a.begin() + b.size()), b);
  };
  if (k.index_2.empty()) {  // one row over index_1
    if (prefix(k.index_1, o.index_1)) {
      k.index_1.resize(o.index_1.size());
      for (auto& row : k.values) row.resize(o.index_1.size());
    }
  } else {
    if (prefix(k.index_1, o.index_1)) k.index_1.resize(o.index_1.size()), k.values.resize(o.index_1.size());
    if (prefix(k.index_2, o.index_2)) {
      k.index_2.resize(o.index_2.size());
      for (auto& row : k.values) row.resize(o.index_2.size());
    }
  }
  if (!same_index(k.index_1, o.index_1) || !same_index(k.index_2, o.index_2) || k.values.size() != o.values.size())
    throw Error(2255, fmt::format("{}: index grids differ from ours", where));
  std::vector<double> errs, abs_errs;
  for (size_t i = 0; i < o.values.size(); ++i)
    for (size_t j = 0; j < o.values[i].size(); ++j) {
      const double d = std::abs(o.values[i][j] - k.values[i][j]);
      double e = 100.0 * d / std::abs(k.values[i][j]);
      if (constraint && d <= kConstraintAbsAgree_s) e = 0.0;  // gate: kitref.constraint_agree
      errs.push_back(e);
      abs_errs.push_back(d);
      if (c.n == 0 || e > c.worst_pct || (e == c.worst_pct && d > c.worst_abs_s)) {
        c.worst_pct = e;
        c.worst_ours = o.values[i][j];
        c.worst_kit = k.values[i][j];
        c.worst_i = i;
        c.worst_j = j;
      }
      c.worst_abs_s = std::max(c.worst_abs_s, d);
      ++c.n;
    }
  c.median_pct = median(errs);
  c.median_abs_s = median(abs_errs);
  return c;
}

std::vector<TableComparison> compare_with_kit(const liberty::Cell& ours, const liberty::LibertyFile& lib) {
  std::vector<TableComparison> out;
  for (auto& pin : ours.pins) {
    auto kit = lib.timings(ours.name, pin.name);
    for (auto& arc : pin.timing) {
      const liberty::RefTiming* ref = nullptr;
      for (auto& k : kit)
        if (k.related_pin == arc.related_pin && k.timing_type == arc.timing_type && same_condition(k.when, arc.when))
          ref = &k;
      std::vector<std::pair<std::string, const std::optional<liberty::Table>*>> tabs = {
          {"cell_rise", &arc.cell_rise},           {"cell_fall", &arc.cell_fall},
          {"rise_transition", &arc.rise_transition}, {"fall_transition", &arc.fall_transition},
          {"rise_constraint", &arc.rise_constraint}, {"fall_constraint", &arc.fall_constraint}};
      for (auto& [name, t] : tabs) {
        if (!t->has_value()) continue;
        TableComparison c;
        if (ref && ref->tables.count(name))
          c = compare_table(**t, ref->tables.at(name), name.find("constraint") != std::string::npos,
                            fmt::format("{}: cell {} pin {} {} {}", lib.path(), ours.name, pin.name, arc.timing_type, name));
        c.pin = pin.name;
        c.related_pin = arc.related_pin;
        c.timing_type = arc.timing_type;
        c.when = arc.when;
        c.table = name;
        out.push_back(c);
      }
    }
  }
  return out;
}

}  // namespace ebcml::chr
