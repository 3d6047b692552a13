#include "char/arc_truth.h"

#include "char/constraint_remeasure.h"
#include "char/pulse_width.h"

#include <fmt/format.h>

namespace ebcml::chr {

ArcTruth arc_truth(ArcMeasurement& m, const PointMeasurer& f, const CharOptions& o, const std::string& label) {
  ArcTruth t;
  t.arc = label;
  if (o.remeasure) {
    auto rs = remeasure_slew_steps(m, f);
    t.remeasured = rs.reproduced;
    t.steps = rs.steps;
    t.reproduced_steps = rs.reproduced_steps;
    t.fixed_steps = rs.fixed_steps;
    t.points = rs.points;
    t.worst_change_s = rs.worst_change_s;
  }
  if (o.error_points != 0)
    t.error = measure_error_bound({{"cell_rise", &m.cell_rise},
                                   {"cell_fall", &m.cell_fall},
                                   {"rise_transition", &m.rise_transition},
                                   {"fall_transition", &m.fall_transition}},
                                  delay_tables(f), o.error_points, true);
  return t;
}

ArcTruth constraint_truth(spice::Engine& eng, const cells::CellSpec& c, const std::string& timing_type,
                          std::vector<ConstraintTable>& tables, const CharOptions& o) {
  ArcTruth t;
  const Check check = timing_type.rfind("setup", 0) == 0 ? Check::Setup : Check::Hold;
  ConstraintTable *rise = nullptr, *fall = nullptr;
  for (auto& ct : tables)
    if (ct.timing_type == timing_type) (ct.data_rise ? rise : fall) = &ct;
  t.arc = fmt::format("{}->{} {}", c.clock_pin, c.data_pin, timing_type);
  if (o.remeasure)
    for (auto* ct : {rise, fall}) {
      if (!ct) continue;
      ConstraintMeasurer f = [&, ct](const std::vector<ArcPoint>& pts) {
        return measure_constraint_points(eng, c, check, ct->data_rise, pts, o);
      };
      auto rr = remeasure_constraints(*ct, f, o.constraint_accuracy_s);
      for (auto [i, j] : rr.reproduced) t.remeasured.insert({ct->data_rise ? "rise_constraint" : "fall_constraint", i, j});
      t.off_surface += rr.off_surface;
      t.reproduced_points += static_cast<int>(rr.reproduced.size());
      t.points += rr.points;
      t.worst_change_s = std::max(t.worst_change_s, rr.worst_change_s);
    }
  if (o.error_points != 0 && rise) {
    std::vector<std::pair<std::string, const liberty::Table*>> tabs = {{"rise_constraint", &rise->pushout}};
    if (fall) tabs.push_back({"fall_constraint", &fall->pushout});
    TableMeasurer f = [&](const std::vector<ArcPoint>& pts, const std::string&) {
      std::vector<std::map<std::string, double>> out(pts.size());
      for (auto* ct : {rise, fall}) {
        if (!ct) continue;
        auto v = measure_constraint_points(eng, c, check, ct->data_rise, pts, o);
        for (size_t k = 0; k < pts.size(); ++k) out[k][ct->data_rise ? "rise_constraint" : "fall_constraint"] = v[k].pushout;
      }
      return out;
    };
    t.error = measure_error_bound(tabs, f, o.error_points, false);
  }
  return t;
}

ArcTruth pulse_width_truth(spice::Engine& eng, const cells::CellSpec& c, std::vector<ConstraintTable>& tables,
                           const CharOptions& o) {
  ArcTruth t;
  t.arc = fmt::format("{} min_pulse_width", c.clock_pin);
  ConstraintTable *high = nullptr, *low = nullptr;
  for (auto& ct : tables) (ct.data_rise ? high : low) = &ct;
  if (o.remeasure)
    for (auto* ct : {high, low}) {
      if (!ct) continue;
      ConstraintMeasurer f = [&, ct](const std::vector<ArcPoint>& pts) {
        return measure_pulse_width(eng, c, ct->data_rise, pts, o);
      };
      auto rr = remeasure_constraints(*ct, f, o.constraint_accuracy_s);
      for (auto [i, j] : rr.reproduced) t.remeasured.insert({ct->data_rise ? "rise_constraint" : "fall_constraint", i, j});
      t.off_surface += rr.off_surface;
      t.reproduced_points += static_cast<int>(rr.reproduced.size());
      t.points += rr.points;
      t.worst_change_s = std::max(t.worst_change_s, rr.worst_change_s);
    }
  if (o.error_points != 0 && high) {
    std::vector<std::pair<std::string, const liberty::Table*>> tabs = {{"rise_constraint", &high->pushout}};
    if (low) tabs.push_back({"fall_constraint", &low->pushout});
    TableMeasurer f = [&](const std::vector<ArcPoint>& pts, const std::string&) {
      std::vector<std::map<std::string, double>> out(pts.size());
      for (auto* ct : {high, low}) {
        if (!ct) continue;
        auto v = measure_pulse_width(eng, c, ct->data_rise, pts, o);
        for (size_t k = 0; k < pts.size(); ++k) out[k][ct->data_rise ? "rise_constraint" : "fall_constraint"] = v[k].pushout;
      }
      return out;
    };
    t.error = measure_error_bound(tabs, f, o.error_points, false);
  }
  return t;
}

void apply_truth(liberty::TimingArc& a, const ArcTruth& t) {
  a.remeasured.insert(t.remeasured.begin(), t.remeasured.end());
  if (t.error && t.error->bound.points > 0) a.error_bound = t.error->bound;
}

}  // namespace ebcml::chr
