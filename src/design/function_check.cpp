#include "design/function_check.h"

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::design {

FunctionCheck check_function(const Expected& rtl, const std::vector<std::vector<double>>& samples, double vswing_v) {
  if (samples.size() != rtl.values.size())
    throw Error(3008, fmt::format("function check: {} sampled cycles for {} RTL cycles", samples.size(), rtl.values.size()));
  FunctionCheck f;
  f.cycles = static_cast<int>(samples.size());
  f.worst_margin = 1e9;
  const double full = vswing_v / 2;
  for (size_t k = 0; k < samples.size(); ++k)
    for (size_t j = 0; j < rtl.outputs.size(); ++j) {
      const double v = samples[k].at(j);
      const double margin = (rtl.values[k][j] ? v : -v) / full;
      f.worst_margin = std::min(f.worst_margin, margin);
      if (margin < kSettledFraction && f.fail_cycle < 0) {
        f.fail_cycle = static_cast<int>(k);
        f.fail_signal = rtl.outputs[j];
        f.first_failure = fmt::format("cycle {}, {}: RTL {}, ngspice {:+.3f} V ({} of the {:.3f} V level)", k,
                                      rtl.outputs[j], rtl.values[k][j] ? 1 : 0, v,
                                      margin < 0 ? "wrong sign" : fmt::format("{:.0f} %", 100 * margin), full);
      }
    }
  f.pass = f.fail_cycle < 0;
  return f;
}

}  // namespace ebcml::design
