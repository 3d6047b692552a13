#include "char/sweep_retry.h"

#include "util/text.h"

namespace ebcml::chr {

namespace {
std::atomic<int> g_retries{0}, g_failed{0};
constexpr double kStepScale = 0.70710678118654752;  // 1/sqrt(2)
}  // namespace

int step_retries() { return g_retries.load(); }
int step_retries_failed() { return g_failed.load(); }

spice::SweepResult sweep_with_step_retry(spice::Engine& eng, const spice::SweepSpec& spec,
                                         const std::string& step_column) {
  auto res = eng.sweep(spec);
  bool has_step = false;
  for (auto& c : spec.columns) has_step = has_step || c.name == step_column;
  if (!has_step) return res;
  std::vector<size_t> rows;
  for (size_t k = 0; k < res.points.size(); ++k)
    if (!res.points[k].ok && to_lower(res.points[k].error).find("timestep too small") != std::string::npos)
      rows.push_back(k);
  if (rows.empty()) return res;
  spice::SweepSpec again = spec;
  again.name += "_step_retry";
  for (auto& c : again.columns) {
    std::vector<double> v;
    for (size_t k : rows) v.push_back(c.values.at(k) * (c.name == step_column ? kStepScale : 1.0));
    c.values = v;
  }
  auto r2 = eng.sweep(again);
  g_retries += static_cast<int>(rows.size());
  for (size_t i = 0; i < rows.size(); ++i) {
    if (r2.points[i].ok) {
      res.points[rows[i]] = r2.points[i];
    } else {
      ++g_failed;
      res.points[rows[i]].error += " (re-run at 1/sqrt(2) x the time step failed too: " + r2.points[i].error + ")";
    }
  }
  return res;
}

}  // namespace ebcml::chr
