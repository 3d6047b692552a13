#include "liberty/table_math.h"

#include <algorithm>

namespace ebcml::liberty {

namespace {

// Position k and weight w of x between index[k] and index[k + 1] (w may lie outside [0, 1]).
std::pair<size_t, double> bracket(const std::vector<double>& ix, double x) {
  if (ix.size() < 2) return {0, 0.0};
  size_t k = std::upper_bound(ix.begin(), ix.end(), x) - ix.begin();
  k = std::clamp<size_t>(k, 1, ix.size() - 1) - 1;
  return {k, (x - ix[k]) / (ix[k + 1] - ix[k])};
}

}  // namespace

double interpolate(const Table& t, double x1, double x2) {
  if (t.index_2.empty()) {
    const auto& v = t.values.at(0);
    if (v.size() < 2) return v.at(0);
    auto [k, w] = bracket(t.index_1, x1);
    return v[k] + w * (v[k + 1] - v[k]);
  }
  auto [i, u] = bracket(t.index_1, x1);
  auto [j, w] = bracket(t.index_2, x2);
  auto at = [&](size_t a, size_t b) {
    a = std::min(a, t.index_1.size() - 1);
    b = std::min(b, t.index_2.size() - 1);
    return t.values[a][b];
  };
  const double lo = at(i, j) + w * (at(i, j + 1) - at(i, j));
  const double hi = at(i + 1, j) + w * (at(i + 1, j + 1) - at(i + 1, j));
  return lo + u * (hi - lo);
}

std::vector<std::pair<size_t, size_t>> reversed_steps(const std::vector<double>& line) {
  std::vector<std::pair<size_t, size_t>> out;
  int prev_sign = 0;
  for (size_t k = 1; k < line.size(); ++k) {
    const double d = line[k] - line[k - 1];
    const int sign = (d > 0) - (d < 0);
    if (sign == 0) continue;
    if (prev_sign != 0 && sign != prev_sign) out.push_back({k - 1, k});  // gate: content.slew_step
    prev_sign = sign;
  }
  return out;
}

}  // namespace ebcml::liberty
