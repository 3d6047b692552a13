#include "char/arc_truth.h"

#include <map>
#include <memory>
#include <mutex>

#include <fmt/format.h>

#include "char/constraint_remeasure.h"
#include "char/pulse_width.h"

namespace ebcml::chr {

namespace {

// The plan's points split into sessions by `key` (the input transition of a delay arc, the data
// transition of a constraint), each a job writing its results into `got` at the plan's positions.
template <class Key, class Measure>
void add_point_jobs(TruthWork& w, const std::string& name, const ErrorPlan& plan,
                    std::shared_ptr<std::vector<std::map<std::string, double>>> got, std::shared_ptr<std::mutex> mu,
                    Key key, Measure measure) {
  std::map<double, std::vector<size_t>> groups;
  for (size_t k = 0; k < plan.points.size(); ++k) groups[key(plan.points[k])].push_back(k);
  size_t n = 0;
  for (auto& [x, ks] : groups) {
    std::vector<ArcPoint> pts;
    for (size_t k : ks) pts.push_back(plan.points[k]);
    w.names.push_back(fmt::format("{} off-grid points {}/{}", name, ++n, groups.size()));
    w.jobs.push_back([got, mu, ks, pts, measure] {
      auto v = measure(pts);
      std::lock_guard<std::mutex> lock(*mu);
      for (size_t m = 0; m < ks.size(); ++m)
        for (auto& [t, val] : v[m]) (*got)[ks[m]][t] = val;
    });
  }
}

// Re-measurement of constraint-like tables (setup/hold, pulse width), one job per table.
struct TableRemeasure {
  ConstraintTable* table;
  ConstraintMeasurer measure;
};

void add_remeasure_jobs(TruthWork& w, std::shared_ptr<ArcTruth> t, std::shared_ptr<std::mutex> mu,
                        const std::vector<TableRemeasure>& tables, double accuracy_s) {
  for (auto& tr : tables) {
    w.names.push_back(fmt::format("{} re-measure {}", t->arc, tr.table->data_rise ? "rise" : "fall"));
    w.jobs.push_back([t, mu, tr, accuracy_s] {
      auto rr = remeasure_constraints(*tr.table, tr.measure, accuracy_s);
      std::lock_guard<std::mutex> lock(*mu);
      for (auto [i, j] : rr.reproduced)
        t->remeasured.insert({tr.table->data_rise ? "rise_constraint" : "fall_constraint", i, j});
      t->off_surface += rr.off_surface;
      t->reproduced_points += static_cast<int>(rr.reproduced.size());
      t->points += rr.points;
      t->worst_change_s = std::max(t->worst_change_s, rr.worst_change_s);
    });
  }
}

// The finish of a constraint-like group: the error bound over its tables.
std::function<ArcTruth()> finish_tables(std::shared_ptr<ArcTruth> t, std::vector<ConstraintTable*> tables,
                                        std::shared_ptr<ErrorPlan> plan,
                                        std::shared_ptr<std::vector<std::map<std::string, double>>> got) {
  return [t, tables, plan, got] {
    if (!plan->points.empty()) {
      std::vector<std::pair<std::string, const liberty::Table*>> tabs;
      for (auto* ct : tables) tabs.push_back({ct->data_rise ? "rise_constraint" : "fall_constraint", &ct->pushout});
      t->error = finish_error_bound(tabs, *plan, *got, false);
    }
    return *t;
  };
}

}  // namespace

TruthWork delay_truth(ArcMeasurement& m, const PointMeasurer& f, const CharOptions& o, const std::string& label) {
  TruthWork w;
  auto t = std::make_shared<ArcTruth>();
  t->arc = label;
  if (o.remeasure) {
    w.names.push_back(label + " re-measure");
    w.jobs.push_back([t, &m, f] {
      auto rs = remeasure_slew_steps(m, f);
      t->remeasured = rs.reproduced;
      t->steps = rs.steps;
      t->reproduced_steps = rs.reproduced_steps;
      t->fixed_steps = rs.fixed_steps;
      t->points = rs.points;
      t->worst_change_s = rs.worst_change_s;
    });
  }
  auto plan = std::make_shared<ErrorPlan>(plan_error_points(m.cell_rise, o.error_points));
  auto got = std::make_shared<std::vector<std::map<std::string, double>>>(plan->points.size());
  const auto tables = delay_tables(f);
  add_point_jobs(w, label, *plan, got, std::make_shared<std::mutex>(), [](const ArcPoint& p) { return p.tin_s; },
                 [tables](const std::vector<ArcPoint>& pts) { return tables(pts, "error_bound"); });
  w.finish = [t, &m, plan, got] {
    if (!plan->points.empty())
      t->error = finish_error_bound({{"cell_rise", &m.cell_rise},
                                     {"cell_fall", &m.cell_fall},
                                     {"rise_transition", &m.rise_transition},
                                     {"fall_transition", &m.fall_transition}},
                                    *plan, *got, true);
    return *t;
  };
  return w;
}

// The truth work of constraint-like tables (setup/hold, min_pulse_width): re-measurement of points off
// the smooth surface and the off-grid error points, both through the arc's own measurer.
TruthWork tables_truth(const std::string& arc, const std::vector<ConstraintTable*>& mine,
                       const std::function<ConstraintMeasurer(bool)>& measurer, double (*x2)(const ArcPoint&),
                       const CharOptions& o) {
  TruthWork w;
  auto t = std::make_shared<ArcTruth>();
  auto mu = std::make_shared<std::mutex>();
  t->arc = arc;
  if (o.remeasure) {
    std::vector<TableRemeasure> rm;
    for (auto* ct : mine) rm.push_back({ct, measurer(ct->data_rise)});
    add_remeasure_jobs(w, t, mu, rm, o.constraint_accuracy_s);
  }
  auto plan = std::make_shared<ErrorPlan>(mine.empty() ? ErrorPlan{} : plan_error_points(mine.front()->pushout, o.error_points));
  auto got = std::make_shared<std::vector<std::map<std::string, double>>>(plan->points.size());
  for (auto* ct : mine) {
    const std::string name = ct->data_rise ? "rise_constraint" : "fall_constraint";
    auto f = measurer(ct->data_rise);
    add_point_jobs(w, t->arc + " " + name, *plan, got, mu, x2, [f, name](const std::vector<ArcPoint>& pts) {
      std::vector<std::map<std::string, double>> out;
      for (auto& v : f(pts)) out.push_back({{name, v.pushout}});
      return out;
    });
  }
  w.finish = finish_tables(t, mine, plan, got);
  return w;
}

TruthWork constraint_truth(spice::Engine& eng, const cells::CellSpec& c, const std::string& timing_type,
                           std::vector<ConstraintTable>& tables, const CharOptions& o) {
  const Check check = timing_type.rfind("setup", 0) == 0 ? Check::Setup : Check::Hold;
  std::vector<ConstraintTable*> mine;
  for (auto& ct : tables)
    if (ct.timing_type == timing_type) mine.push_back(&ct);
  return tables_truth(
      fmt::format("{}->{} {}", c.clock_pin, c.data_pin, timing_type), mine,
      [&eng, &c, check, &o](bool rise) {
        return ConstraintMeasurer([&eng, &c, check, &o, rise](const std::vector<ArcPoint>& pts) {
          return measure_constraint_points(eng, c, check, rise, pts, o);
        });
      },
      [](const ArcPoint& p) { return p.cl_f; }, o);
}

TruthWork pulse_width_truth(spice::Engine& eng, const cells::CellSpec& c, std::vector<ConstraintTable>& tables,
                            const CharOptions& o) {
  std::vector<ConstraintTable*> mine;
  for (auto& ct : tables) mine.push_back(&ct);
  // The pulse-width table has one index (the clock transition): its second coordinate is 0.
  return tables_truth(
      fmt::format("{} min_pulse_width", c.clock_pin), mine,
      [&eng, &c, &o](bool high) {
        return ConstraintMeasurer(
            [&eng, &c, &o, high](const std::vector<ArcPoint>& pts) { return measure_pulse_width(eng, c, high, pts, o); });
      },
      [](const ArcPoint&) { return 0.0; }, o);
}

void apply_truth(liberty::TimingArc& a, const ArcTruth& t) {
  a.remeasured.insert(t.remeasured.begin(), t.remeasured.end());
  if (t.error && t.error->bound.points > 0) a.error_bound = t.error->bound;
}

}  // namespace ebcml::chr
