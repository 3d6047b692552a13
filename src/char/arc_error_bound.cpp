#include "char/arc_error_bound.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "defaults.h"
#include "liberty/table_math.h"
#include "util/error.h"

namespace ebcml::chr {

std::vector<std::pair<double, double>> midpoints(const liberty::Table& t, int count) {
  if (t.index_1.size() < 2) return {};
  // A one-value index_2 (or none) has no midpoint: the points lie on its one value.
  const bool one2 = t.index_2.size() < 2;
  const size_t n1 = t.index_1.size() - 1, n2 = one2 ? 1 : t.index_2.size() - 1;
  std::vector<std::pair<size_t, size_t>> order = {{0, 0}, {n1 - 1, n2 - 1}, {n1 / 2, n2 / 2}, {0, n2 - 1}, {n1 - 1, 0}};
  for (size_t i = 0; i < n1; ++i)
    for (size_t j = 0; j < n2; ++j) order.push_back({i, j});
  std::set<std::pair<size_t, size_t>> seen;
  std::vector<std::pair<double, double>> out;
  for (auto [i, j] : order) {
    if (!seen.insert({i, j}).second) continue;
    if (count >= 0 && static_cast<int>(out.size()) >= count) break;
    const double x1 = 0.5 * (t.index_1[i] + t.index_1[i + 1]);
    const double x2 = t.index_2.empty() ? 0.0 : one2 ? t.index_2[0] : 0.5 * (t.index_2[j] + t.index_2[j + 1]);
    out.push_back({x1, x2});
  }
  return out;
}

ErrorPlan plan_error_points(const liberty::Table& grid, int count) {
  ErrorPlan p;
  if (count == 0) return p;
  const auto mids = midpoints(grid, count);
  for (auto [x1, x2] : mids) p.points.push_back({x1, x2, 1.0});
  p.midpoints = mids.size();
  const size_t n_rep = std::min<size_t>(mids.size(), defaults::kCiErrorPoints);
  for (size_t k = 0; k < n_rep; ++k) p.points.push_back({mids[k].first, mids[k].second, 0.5});
  return p;
}

ErrorBoundResult finish_error_bound(const std::vector<std::pair<std::string, const liberty::Table*>>& tables,
                                    const ErrorPlan& plan, const std::vector<std::map<std::string, double>>& got,
                                    bool relative) {
  ErrorBoundResult r;
  if (plan.midpoints == 0) return r;
  if (got.size() != plan.points.size()) throw Error(2201, "internal: error-bound measurement returned the wrong number of points");
  r.bound.points = static_cast<int>(plan.midpoints);
  if (relative) r.bound.worst_pct = 0.0;
  for (auto& [name, t] : tables) {
    const double intrinsic = std::abs(t->values[0][0]);
    for (size_t k = 0; k < plan.midpoints; ++k) {
      ErrorSample e;
      e.table = name;
      e.x1 = plan.points[k].tin_s;
      e.x2 = plan.points[k].cl_f;
      e.direct = got[k].at(name);
      e.interp = liberty::interpolate(*t, e.x1, e.x2);
      const double err = std::abs(e.interp - e.direct);
      r.bound.worst_abs_s = std::max(r.bound.worst_abs_s, err);
      if (relative) {
        e.pct = 100 * err / std::max(std::abs(e.direct), intrinsic);
        r.bound.worst_pct = std::max(*r.bound.worst_pct, e.pct);
      }
      r.samples.push_back(e);
    }
    for (size_t k = plan.midpoints; k < plan.points.size(); ++k)
      r.bound.repeat_s = std::max(r.bound.repeat_s, std::abs(got[k].at(name) - got[k - plan.midpoints].at(name)));
  }
  return r;
}

ErrorBoundResult measure_error_bound(const std::vector<std::pair<std::string, const liberty::Table*>>& tables,
                                     const TableMeasurer& measure, int count, bool relative) {
  if (tables.empty()) return {};
  const auto plan = plan_error_points(*tables.front().second, count);
  if (plan.points.empty()) return {};
  return finish_error_bound(tables, plan, measure(plan.points, "error_bound"), relative);
}

TableMeasurer delay_tables(std::function<std::vector<PointEdges>(const std::vector<ArcPoint>&, const std::string&)> f) {
  return [f](const std::vector<ArcPoint>& pts, const std::string& name) {
    std::vector<std::map<std::string, double>> out;
    for (auto& e : f(pts, name))
      out.push_back({{"cell_rise", e.cell_rise},
                     {"cell_fall", e.cell_fall},
                     {"rise_transition", e.rise_transition},
                     {"fall_transition", e.fall_transition}});
    return out;
  };
}

}  // namespace ebcml::chr
