#pragma once
// The function check: the transistor-level outputs against the RTL simulation, cycle by cycle. An
// output passes a cycle when, just before the next capturing edge, v(P) - v(N) has the sign of the
// RTL value and at least half of its full level (Vswing/2): a register whose output is still on its
// way has missed its capture window. The first failure names the cycle and the signal.
#include <string>
#include <vector>

#include "design/rtl_sim.h"

namespace ebcml::design {

struct FunctionCheck {
  bool pass = false;
  int cycles = 0;
  int fail_cycle = -1;
  std::string fail_signal;
  std::string first_failure;  // "cycle 5, q[2]: RTL 1, ngspice -0.213 V" ("" when it passes)
  double worst_margin = 0;    // smallest (signed v) / (Vswing/2) over all samples; < 0.5 fails
};

FunctionCheck check_function(const Expected& rtl, const std::vector<std::vector<double>>& samples, double vswing_v);

inline constexpr double kSettledFraction = 0.5;

}  // namespace ebcml::design
