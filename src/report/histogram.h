#pragma once
// Text histogram of relative errors (in %) for reports and terminal output: one line per bin,
// "[lo, hi) %  count  ####", bins of a fixed width aligned on multiples of it.
#include <string>
#include <vector>

namespace ebcml::report {

struct HistogramBin {
  double lo_pct = 0.0, hi_pct = 0.0;  // [lo, hi)
  int count = 0;
};

// Bins covering every value, from the bin holding the smallest to the one holding the largest
// (empty bins in between are kept, so the shape is honest). Throws Error on a non-positive width
// or a non-finite value.
std::vector<HistogramBin> histogram_bins(const std::vector<double>& values_pct, double bin_pct);

// The bins as text; bars are one '#' per value, scaled down to max_bar characters when the
// largest bin holds more. Empty input gives "(no values)\n".
std::string text_histogram(const std::vector<double>& values_pct, double bin_pct, int max_bar = 50);

}  // namespace ebcml::report
