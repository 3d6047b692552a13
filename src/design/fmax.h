#pragma once
// ngspice's maximum clock frequency of a design: geometric bisection on the clock period, a period
// passing when the function check passes over all cycles (every output right and settled before
// every capturing edge) and no register misses its capture window (capture_check.h). The upper end must pass and one of the lower guesses fail, else an Error
// naming the deck. Each trial is its own deck, cached by hash (a killed search resumes).
#include <functional>
#include <string>
#include <vector>


namespace ebcml::design {

struct Verdict {
  bool pass = false;
  std::string failure;  // what broke first ("" when it passes)
};

struct FmaxSearch {
  double t_pass_s = 0, t_fail_s = 0;
  Verdict at_fail;  // at the failing end: which cycle, signal or register broke
  int trials = 0;
  double fmax_hz() const { return 1.0 / t_pass_s; }
};

// `trial(period)` runs the design and checks it. The failing end is the first of `t_lo_s` (longest
// first) that fails; a guess that passes becomes the passing end. Stops at
// (t_pass - t_fail) / t_pass <= rel_res.
FmaxSearch bisect_fmax(const std::function<Verdict(double)>& trial, double t_hi_s,
                       const std::vector<double>& t_lo_s, double rel_res, const std::string& where);

}  // namespace ebcml::design
