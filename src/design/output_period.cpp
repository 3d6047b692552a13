#include "design/output_period.h"

namespace ebcml::design {

std::optional<int> cycles_to_repeat(const std::vector<std::vector<bool>>& values) {
  const int n = static_cast<int>(values.size());
  // The tail's period: the smallest P with values[k] == values[k + P] from a quarter of the way on,
  // over at least one whole period.
  const int from = n / 4;
  int period = 0;
  for (int p = 1; 2 * p <= n - from && !period; ++p) {
    bool ok = true;
    for (int k = from; k + p < n && ok; ++k) ok = values[k] == values[k + p];
    if (ok) period = p;
  }
  if (!period) return std::nullopt;
  // The prefix: the first k from which the sequence repeats with that period.
  int start = from;
  while (start > 0 && values[start - 1] == values[start - 1 + period]) --start;
  return start + period;
}

}  // namespace ebcml::design
