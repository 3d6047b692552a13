#pragma once
// The capture window of every register, as the Liberty defines it: a flip-flop's setup is the D
// arrival at which its CK->Q is pushed out by 10 % (the criterion of every setup in our Liberty,
// src/char/constraint.h). In the running design a register has missed its capture window in a cycle
// when its CK->Q exceeds (1 + pushout) x its reference CK->Q, measured on the same register and
// edge direction at a relaxed clock period (D long settled). ngspice's fmax stops at the first period
// where the function fails or a register misses its capture window.
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace ebcml::design {

struct C2qSample {
  std::string inst;
  int cycle = 0;
  double delay_s = 0;
  bool rise = true;
};

// Reference CK->Q per (register, rise): the mean over the samples of a relaxed run.
using C2qReference = std::map<std::pair<std::string, bool>, double>;
C2qReference c2q_reference(const std::vector<C2qSample>& relaxed);

struct CaptureCheck {
  bool pass = true;
  int checked = 0;          // samples with a reference
  double worst_ratio = 0;   // largest CK->Q / reference
  std::string worst;        // "cycle 5, u7/Q rise: CK->Q 201.3 ps = 1.104 x 182.4 ps"
  std::string first_failure;
};

// The first failure is the earliest cycle's.
CaptureCheck check_capture(std::vector<C2qSample> samples, const C2qReference& ref, double pushout);

inline constexpr double kCapturePushout = 0.10;

}  // namespace ebcml::design
