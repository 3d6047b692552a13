#include "liberty/smooth_surface.h"

#include <Eigen/Dense>

namespace ebcml::liberty {
namespace {

std::vector<double> unit_scaled(const std::vector<double>& v) {
  std::vector<double> out(v.size(), 0.0);
  if (v.size() < 2 || v.back() == v.front()) return out;
  for (size_t i = 0; i < v.size(); ++i) out[i] = (v[i] - v.front()) / (v.back() - v.front());
  return out;
}

}  // namespace

std::optional<std::vector<std::vector<double>>> smooth_surface_residuals(
    const Table& t, const std::set<std::pair<size_t, size_t>>& excluded) {
  const bool two_d = !t.index_2.empty();
  const size_t n1 = t.index_1.size(), n2 = two_d ? t.index_2.size() : 1;
  if (t.values.size() != (two_d ? n1 : 1)) return std::nullopt;
  const auto x = unit_scaled(t.index_1);
  const auto y = two_d ? unit_scaled(t.index_2) : std::vector<double>{0.0};
  // Terms the grid can carry.
  const bool tx = n1 >= 2, ty = n2 >= 2, txx = n1 >= 3, tyy = n2 >= 3, txy = tx && ty;
  const int terms = 1 + tx + ty + txx + tyy + txy;
  const size_t points = n1 * n2;
  size_t used = 0;
  for (size_t i = 0; i < n1; ++i)
    for (size_t j = 0; j < n2; ++j) used += !excluded.count({i, j});
  if (static_cast<int>(used) <= terms) return std::nullopt;
  Eigen::MatrixXd a(points, terms);
  Eigen::VectorXd b(points);
  Eigen::VectorXd w(points);  // 1 = in the fit, 0 = excluded
  auto value = [&](size_t i, size_t j) { return two_d ? t.values[i][j] : t.values[0][i]; };
  for (size_t i = 0; i < n1; ++i)
    for (size_t j = 0; j < n2; ++j) {
      const size_t r = i * n2 + j;
      int k = 0;
      a(r, k++) = 1.0;
      if (tx) a(r, k++) = x[i];
      if (ty) a(r, k++) = y[j];
      if (txx) a(r, k++) = x[i] * x[i];
      if (txy) a(r, k++) = x[i] * y[j];
      if (tyy) a(r, k++) = y[j] * y[j];
      b(r) = value(i, j);
      w(r) = excluded.count({i, j}) ? 0.0 : 1.0;
    }
  const Eigen::VectorXd p = (w.asDiagonal() * a).colPivHouseholderQr().solve(w.asDiagonal() * b);
  const Eigen::VectorXd res = b - a * p;
  std::vector<std::vector<double>> out(two_d ? n1 : 1);
  for (size_t i = 0; i < n1; ++i)
    for (size_t j = 0; j < n2; ++j) (two_d ? out[i] : out[0]).push_back(res(i * n2 + j));
  return out;
}

}  // namespace ebcml::liberty
