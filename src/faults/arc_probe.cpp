#include "faults/arc_probe.h"

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::faults {

namespace {

int direction(const std::string& sense, const std::string& where) {
  if (sense == "positive_unate") return +1;
  if (sense == "negative_unate") return -1;
  if (sense == "non_unate") return 0;
  throw Error(3401, fmt::format("{}: timing_sense '{}' is none of positive_unate, negative_unate, non_unate", where, sense));
}

const liberty::RefTiming& timing_of(const std::vector<liberty::RefTiming>& ts, const ArcProbe& p,
                                    const std::string& where) {
  for (auto& t : ts)
    if (t.related_pin == p.related_pin && t.timing_type == p.timing_type && t.when == p.when) return t;
  throw Error(3402, fmt::format("{}: no timing group for {}", where, p.label()));
}

const liberty::TimingArc& arc_of(const liberty::Cell& c, const ArcProbe& p) {
  for (auto& pin : c.pins)
    if (pin.name == p.pin)
      for (auto& a : pin.timing)
        if (a.related_pin == p.related_pin && a.timing_type == p.timing_type && a.when == p.when) return a;
  throw Error(3403, fmt::format("characterisation of {}: no arc {}", c.name, p.label()));
}

const std::optional<liberty::Table>& table_of(const liberty::TimingArc& a, const std::string& name) {
  if (name == "cell_rise") return a.cell_rise;
  if (name == "cell_fall") return a.cell_fall;
  if (name == "rise_transition") return a.rise_transition;
  if (name == "fall_transition") return a.fall_transition;
  if (name == "rise_constraint") return a.rise_constraint;
  if (name == "fall_constraint") return a.fall_constraint;
  throw Error(3404, "internal: unknown table " + name);
}

}  // namespace

std::string ArcProbe::label() const {
  return fmt::format("{} {} {}/{}{} {}[{}][{}]", cell, pin, timing_type, related_pin, when.empty() ? "" : " when " + when,
                     table, i, j);
}

double value_in(const liberty::LibertyFile& lib, const ArcProbe& p) {
  const auto timings = lib.timings(p.cell, p.pin);
  const auto& t = timing_of(timings, p, lib.path());
  auto it = t.tables.find(p.table);
  if (it == t.tables.end()) throw Error(3405, fmt::format("{}: no {} in {}", lib.path(), p.table, p.label()));
  const auto& v = it->second.table.values;
  if (p.i >= v.size() || p.j >= v[p.i].size())
    throw Error(3406, fmt::format("{}: {} lies outside its {}x{} table", lib.path(), p.label(), v.size(),
                            v.empty() ? 0 : v[0].size()));
  return v[p.i][p.j];
}

double value_in(const liberty::Cell& cell, const ArcProbe& p) {
  const auto& t = table_of(arc_of(cell, p), p.table);
  if (!t || t->values.empty() || t->values[0].empty())
    throw Error(3407, fmt::format("characterisation of {}: no {} in {}", cell.name, p.table, p.label()));
  return t->values[0][0];
}

int direction_in(const liberty::LibertyFile& lib, const ArcProbe& p) {
  const auto timings = lib.timings(p.cell, p.pin);
  return direction(timing_of(timings, p, lib.path()).timing_sense, lib.path());
}

int direction_in(const liberty::Cell& cell, const ArcProbe& p) {
  return direction(arc_of(cell, p).timing_sense, "characterisation of " + cell.name);
}

}  // namespace ebcml::faults
