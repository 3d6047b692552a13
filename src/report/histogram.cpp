#include "report/histogram.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::report {

std::vector<HistogramBin> histogram_bins(const std::vector<double>& values_pct, double bin_pct) {
  if (!(bin_pct > 0.0) || !std::isfinite(bin_pct)) throw Error(2810, fmt::format("histogram: bin width {} %", bin_pct));
  if (values_pct.empty()) return {};
  for (double v : values_pct)
    if (!std::isfinite(v)) throw Error(2811, "histogram: value is not finite");
  auto [mn, mx] = std::minmax_element(values_pct.begin(), values_pct.end());
  const long first = static_cast<long>(std::floor(*mn / bin_pct));
  const long last = static_cast<long>(std::floor(*mx / bin_pct));
  std::vector<HistogramBin> bins;
  for (long k = first; k <= last; ++k) bins.push_back({k * bin_pct, (k + 1) * bin_pct, 0});
  for (double v : values_pct) {
    long k = static_cast<long>(std::floor(v / bin_pct)) - first;
    bins[static_cast<size_t>(k)].count++;
  }
  return bins;
}

std::string text_histogram(const std::vector<double>& values_pct, double bin_pct, int max_bar) {
  auto bins = histogram_bins(values_pct, bin_pct);
  if (bins.empty()) return "(no values)\n";
  int most = 0;
  for (auto& b : bins) most = std::max(most, b.count);
  const double scale = most > max_bar ? static_cast<double>(max_bar) / most : 1.0;
  std::vector<std::string> labels;
  size_t lw = 0;
  for (auto& b : bins) {
    labels.push_back(fmt::format("[{:g}, {:g}) %", b.lo_pct, b.hi_pct));
    lw = std::max(lw, labels.back().size());
  }
  std::string out;
  for (size_t i = 0; i < bins.size(); ++i) {
    int bar = static_cast<int>(std::lround(bins[i].count * scale));
    if (bins[i].count > 0 && bar == 0) bar = 1;  // a non-empty bin never looks empty
    out += fmt::format("{:<{}} {:>5} {}\n", labels[i], lw, bins[i].count, std::string(static_cast<size_t>(bar), '#'));
  }
  return out;
}

}  // namespace ebcml::report
