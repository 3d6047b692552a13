#include "char/constraint_remeasure.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "liberty/smooth_surface.h"

namespace ebcml::chr {

std::vector<ConstraintPoint> measure_constraint_points(spice::Engine& eng, const cells::CellSpec& c, Check check,
                                                       bool data_rise, const std::vector<ArcPoint>& points,
                                                       const CharOptions& o) {
  // One session per (data transition, step scale), its points the clock transitions.
  std::map<std::pair<double, double>, std::vector<size_t>> groups;
  for (size_t k = 0; k < points.size(); ++k) groups[{points[k].cl_f, points[k].step_scale}].push_back(k);
  std::vector<ConstraintPoint> out(points.size());
  for (auto& [key, ks] : groups) {
    CharOptions g = o;
    g.constraint_data_s = {key.first};
    g.constraint_clock_s.clear();
    for (size_t k : ks) g.constraint_clock_s.push_back(points[k].tin_s);
    g.constraint_step_fraction *= key.second;
    g.max_step_s *= key.second;
    g.constraint_max_step_s *= key.second;
    g.min_step_s *= key.second;
    g.resolution_s *= key.second;
    const auto col = measure_constraint(eng, c, {check, data_rise, 0}, g);
    for (size_t m = 0; m < ks.size(); ++m)
      out[ks[m]] = {col.pushout[m], col.passfail[m], col.pushout_width[m], col.passfail_width[m]};
  }
  return out;
}

namespace {

double& at(liberty::Table& t, size_t i, size_t j) { return t.index_2.empty() ? t.values.at(0).at(i) : t.values.at(i).at(j); }

}  // namespace

ConstraintRemeasure remeasure_constraints(ConstraintTable& t, const ConstraintMeasurer& measure, double accuracy_s) {
  constexpr int kRounds = 3;
  ConstraintRemeasure r;
  const bool one_d = t.pushout.index_2.empty();
  auto off_surface = [&]() {
    std::vector<std::pair<size_t, size_t>> out;
    auto res = liberty::smooth_surface_residuals(t.pushout, r.reproduced);
    if (!res) return out;
    for (size_t a = 0; a < res->size(); ++a)
      for (size_t b = 0; b < (*res)[a].size(); ++b) {
        const std::pair<size_t, size_t> pos = one_d ? std::pair<size_t, size_t>{b, 0} : std::pair<size_t, size_t>{a, b};
        if (std::abs((*res)[a][b]) > accuracy_s && !r.reproduced.count(pos)) out.push_back(pos);
      }
    return out;
  };
  auto todo = off_surface();
  r.off_surface = static_cast<int>(todo.size());
  double scale = 1.0;
  for (int round = 0; round < kRounds && !todo.empty(); ++round) {
    scale /= 2;
    std::vector<ArcPoint> pts;
    for (auto [i, j] : todo) pts.push_back({t.pushout.index_1[i], one_d ? 0.0 : t.pushout.index_2[j], scale});
    const auto fine = measure(pts);
    for (size_t k = 0; k < todo.size(); ++k) {
      auto [i, j] = todo[k];
      const double change = std::abs(fine[k].pushout - at(t.pushout, i, j));
      r.worst_change_s = std::max(r.worst_change_s, change);
      if (change <= accuracy_s) r.reproduced.insert({i, j});
      at(t.pushout, i, j) = fine[k].pushout;
      at(t.passfail, i, j) = fine[k].passfail;
      at(t.pushout_width, i, j) = fine[k].pushout_width;
      at(t.passfail_width, i, j) = fine[k].passfail_width;
      ++r.points;
    }
    todo = off_surface();
  }
  return r;
}

}  // namespace ebcml::chr
