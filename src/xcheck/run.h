#pragma once
// Runs the probes of a plan on the local pool (each probe one deck, cached by its hash) and compares
// every entry with the check's value under its tolerance (xcheck/tolerance.h).
#include <string>
#include <vector>

#include "spice/engine.h"
#include "xcheck/plan.h"

namespace ebcml::xcheck {

struct Checked {
  const Entry* entry = nullptr;
  double check = 0, beside = 0;  // SI; beside NaN when the entry has none
  double err = 0;                // library - check, SI
  double err_pct = 0;            // 100 err / |check| (NaN when check is 0)
  bool rel_governs = false;      // the relative part of the tolerance is the larger here
  bool mismatch = false;
  std::string error;             // a probe it reads failed (named deck): a mismatch without a value
};

struct Outcome {
  std::string lib;
  std::vector<Checked> rows;
  int cells = 0, types = 0, mismatches = 0;
  double worst_pct = 0;  // largest |err_pct| where the relative tolerance governs
  double worst_ps = 0;   // largest |err| in ps of a time entry where the absolute tolerance governs
  std::string result_line() const;  // RESULT xcheck cells= entries= types= worst_pct= worst_ps= mismatches=
};

Results run_probes(spice::Engine& eng, const Plan& plan, int jobs);
Outcome evaluate(const Plan& plan, const Results& results, const std::string& lib);

}  // namespace ebcml::xcheck
