#include "char/grid_check.h"

#include <fmt/format.h>

#include "util/error.h"
#include "util/number_check.h"
#include "defaults.h"

namespace ebcml::chr {

namespace {
std::string joined(const std::vector<double>& v) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : " ") + fmt::format("{:g}", x);
  return s;
}
}  // namespace

void check_value(double value, const std::string& name, bool zero_ok, const defaults::Magnitude& m) {
  check_number(value, fmt::format("{:g}", value), m, name);
  const bool sign_ok = zero_ok ? value >= 0   // gate: grid.non_negative
                               : value > 0;   // gate: grid.positive
  if (!sign_ok)
    throw Error(2219, fmt::format("{} {:g}: must be {}", name, value, zero_ok ? "0 or more" : "positive"));
}

void check_index(const std::vector<double>& values, const std::string& name, bool zero_ok, const defaults::Magnitude& m) {
  if (values.empty()) throw Error(2220, fmt::format("{}: empty grid", name));
  if (values.size() > static_cast<size_t>(defaults::kMaxIndexValues))  // gate: grid.max_index_values
    throw Error(2221, fmt::format("{}: {} values, more than the {} an index may hold (a sweep deck grows with the grid)",
                            name, values.size(), defaults::kMaxIndexValues));
  for (size_t i = 0; i < values.size(); ++i) {
    check_value(values[i], name, zero_ok, m);
    if (i > 0 && !(values[i] > values[i - 1]))  // gate: grid.strictly_increasing
      throw Error(2222, fmt::format("{} {}: not strictly increasing ({:g} after {:g})", name, joined(values), values[i],
                              values[i - 1]));
  }
}

void check_char_grids(const CharOptions& o, const std::string& where, bool sequential) {
  auto named = [&](const char* field) { return fmt::format("{}: {}", where, field); };
  using defaults::kCap_F, defaults::kTime_s;
  check_index(o.transitions_s, named("transitions_s"), false, kTime_s);
  check_index(o.loads_f, named("loads_f"), true, kCap_F);
  if (o.constraints && sequential) {
    check_index(o.constraint_data_s, named("constraint_data_s"), false, kTime_s);
    check_index(o.constraint_clock_s, named("constraint_clock_s"), false, kTime_s);
    check_value(o.constraint_load_f, named("constraint_load_f"), true, kCap_F);
    check_value(o.resolution_s, named("resolution_s"), false, kTime_s);
  }
}

}  // namespace ebcml::chr
