#include "design/capture_check.h"

#include <algorithm>

#include <fmt/format.h>

namespace ebcml::design {

C2qReference c2q_reference(const std::vector<C2qSample>& relaxed) {
  std::map<std::pair<std::string, bool>, std::pair<double, int>> acc;
  for (auto& s : relaxed) {
    auto& a = acc[{s.inst, s.rise}];
    a.first += s.delay_s;
    ++a.second;
  }
  C2qReference ref;
  for (auto& [k, a] : acc) ref[k] = a.first / a.second;
  return ref;
}

CaptureCheck check_capture(std::vector<C2qSample> samples, const C2qReference& ref, double pushout) {
  std::stable_sort(samples.begin(), samples.end(), [](auto& a, auto& b) { return a.cycle < b.cycle; });
  CaptureCheck c;
  for (auto& s : samples) {
    auto it = ref.find({s.inst, s.rise});
    if (it == ref.end()) continue;
    ++c.checked;
    const double ratio = s.delay_s / it->second;
    const std::string text = fmt::format("cycle {}, {}/Q {}: CK->Q {:.1f} ps = {:.3f} x {:.1f} ps", s.cycle, s.inst,
                                         s.rise ? "rise" : "fall", s.delay_s * 1e12, ratio, it->second * 1e12);
    if (ratio > c.worst_ratio) {
      c.worst_ratio = ratio;
      c.worst = text;
    }
    if (ratio > 1 + pushout && c.pass) {  // gate: design.capture_window
      c.pass = false;
      c.first_failure = text + fmt::format(" (more than {:.0f} % pushout: missed its capture window)", 100 * pushout);
    }
  }
  return c;
}

}  // namespace ebcml::design
