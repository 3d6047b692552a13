#include "char/slew_remeasure.h"

#include <algorithm>
#include <cmath>
#include <map>

#include <fmt/format.h>

#include "liberty/table_math.h"

namespace ebcml::chr {

namespace {

// Half the step down to 1/32: a step that appears only at a finer step (the values moved) needs one
// more round to be reproduced or gone (scl_buf_r at ff, 520 fF: 1006.31 -> 1006.10 ps was still open
// after an eighth).
constexpr int kRounds = 5;

using Pos = std::pair<size_t, size_t>;
// A step of one table: its table, column and the two index_1 positions.
struct Step {
  std::string table;
  size_t j, a, b;
  bool operator<(const Step& o) const { return std::tie(table, j, a, b) < std::tie(o.table, o.j, o.a, o.b); }
};

std::vector<std::pair<std::string, const liberty::Table*>> tables(const ArcMeasurement& m) {
  return {{"cell_rise", &m.cell_rise}, {"cell_fall", &m.cell_fall}, {"rise_transition", &m.rise_transition},
          {"fall_transition", &m.fall_transition}};
}

std::set<Step> steps_of(const ArcMeasurement& m) {
  std::set<Step> out;
  for (auto& [name, t] : tables(m))
    for (size_t j = 0; j < t->index_2.size(); ++j) {
      std::vector<double> col;
      for (size_t i = 0; i < t->index_1.size(); ++i) col.push_back(t->values[i][j]);
      for (auto [a, b] : liberty::reversed_steps(col)) out.insert({name, j, a, b});
    }
  return out;
}

PointEdges edges_at(const ArcMeasurement& m, Pos p) {
  auto v = [&](const liberty::Table& t) { return t.values[p.first][p.second]; };
  return {v(m.cell_rise),         v(m.cell_fall),   v(m.rise_transition), v(m.fall_transition),
          v(m.input_at_cross.rise_v), v(m.input_at_cross.fall_v), v(m.rise_energy), v(m.fall_energy)};
}

}  // namespace

SlewRemeasure remeasure_slew_steps(ArcMeasurement& m, const PointMeasurer& measure) {
  SlewRemeasure r;
  const std::set<Step> first = steps_of(m);
  std::set<Step> open = first;
  std::set<Step> confirmed;
  r.steps = static_cast<int>(open.size());
  std::map<Pos, double> finest;  // step scale each point was last measured at
  double scale = 1.0;
  for (int round = 0; round < kRounds && !open.empty(); ++round) {
    scale /= 2;
    // The two points of each open step and the one before it (where the previous step starts).
    std::set<Pos> todo;
    for (auto& s : open)
      for (size_t i = s.a > 0 ? s.a - 1 : 0; i <= s.b; ++i) todo.insert({i, s.j});
    std::vector<ArcPoint> pts;
    std::vector<Pos> where(todo.begin(), todo.end());
    for (auto& p : where) pts.push_back({m.cell_rise.index_1[p.first], m.cell_rise.index_2[p.second], scale});
    auto fine = measure(pts, fmt::format("remeasure_{}", round + 1));
    const auto before = steps_of(m);
    for (size_t k = 0; k < where.size(); ++k) {
      const PointEdges old = edges_at(m, where[k]);
      for (double d : {fine[k].cell_rise - old.cell_rise, fine[k].cell_fall - old.cell_fall,
                       fine[k].rise_transition - old.rise_transition, fine[k].fall_transition - old.fall_transition})
        r.worst_change_s = std::max(r.worst_change_s, std::abs(d));
      set_edges(m, where[k].first, where[k].second, fine[k]);
      finest[where[k]] = scale;
      ++r.points;
    }
    // A step present before and after, both points at the finest scale of this round: reproduced.
    open.clear();
    for (auto& s : steps_of(m)) {
      const bool measured = finest.count({s.a, s.j}) && finest.count({s.b, s.j}) && finest[{s.a, s.j}] == scale &&
                            finest[{s.b, s.j}] == scale;
      if (measured && before.count(s))
        confirmed.insert(s);
      else if (!confirmed.count(s))
        open.insert(s);
    }
  }
  // What the tables hold now: a step confirmed in some round lists both its points (a later round's
  // finer values may have removed it; then it is not listed).
  const auto last = steps_of(m);
  for (auto& s : last)
    if (confirmed.count(s)) {
      r.reproduced.insert({s.table, s.a, s.j});
      r.reproduced.insert({s.table, s.b, s.j});
      ++r.reproduced_steps;
    }
  for (auto& s : first) r.fixed_steps += !last.count(s);
  return r;
}

}  // namespace ebcml::chr
