#pragma once
// The tolerance of each Liberty entry type in the independent check, in one place (values in
// src/defaults.h, kXcheck*): an entry is a mismatch when |library - check| > max(rel x |check|, abs).
#include <string>
#include <vector>

namespace ebcml::xcheck {

struct Tolerance {
  std::string type;   // delay, transition, timing_sense, clock_to_q, setup, hold, min_pulse_width,
                      // internal_power, leakage_power, cell_leakage_power, capacitance, max_transition,
                      // max_capacitance, bias
  double rel = 0;     // fraction of the check's value
  double abs = 0;     // SI (s, J, ...); 0: none
  std::string unit;   // the unit entries of the type are printed in: ps, fJ, nW, fF, "" (a count)
  double unit_si = 1; // SI value of one unit
};

const std::vector<Tolerance>& tolerances();
const Tolerance& tolerance(const std::string& type);  // Error on an unknown type

// |library - check| > max(rel |check|, abs); a non-finite value is a mismatch.
bool mismatch(const Tolerance& t, double library, double check);

}  // namespace ebcml::xcheck
