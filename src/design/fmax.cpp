#include "design/fmax.h"

#include <cmath>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::design {

FmaxSearch bisect_fmax(const std::function<Verdict(double)>& trial, double t_hi_s,
                       const std::vector<double>& t_lo_s, double rel_res, const std::string& where) {
  FmaxSearch f;
  auto hi = trial(t_hi_s);
  ++f.trials;
  if (!hi.pass)
    throw Error(3006, fmt::format("{}: the design fails at the passing guess {} ps: {}", where, format_double(t_hi_s * 1e12),
                            hi.failure));
  f.t_pass_s = t_hi_s;
  for (double lo : t_lo_s) {
    auto c = trial(lo);
    ++f.trials;
    if (!c.pass) {
      f.t_fail_s = lo;
      f.at_fail = c;
      break;
    }
    f.t_pass_s = lo;
  }
  if (f.t_fail_s <= 0)
    throw Error(3007, fmt::format("{}: the design still works at the shortest failing guess {} ps", where,
                            format_double(f.t_pass_s * 1e12)));
  while ((f.t_pass_s - f.t_fail_s) / f.t_pass_s > rel_res) {
    const double mid = std::sqrt(f.t_pass_s * f.t_fail_s);
    auto c = trial(mid);
    ++f.trials;
    if (c.pass) {
      f.t_pass_s = mid;
    } else {
      f.t_fail_s = mid;
      f.at_fail = c;
    }
  }
  return f;
}

}  // namespace ebcml::design
