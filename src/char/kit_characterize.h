#pragma once
// One kit cell characterised group by group: every timing group of the kit's Liberty of the
// corner is planned from the cell's logic (kit_scenario.h) and measured on that group's own index
// grid: delay groups as sweeps (kit_delay.h), constraint groups as root-search sessions
// (kit_check.h); each input pin's capacitance from its rising and falling ramps (pin_cap.h). The
// jobs are handed out so that a whole library can share one process pool; a failing job marks its
// cell as failed with the job's error and leaves the other cells alone.
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cells/cell_spec.h"
#include "char/kit_logic.h"
#include "char/kit_options.h"
#include "char/kit_scenario.h"
#include "char/kit_pin_cap.h"
#include "char/pin_cap.h"
#include "liberty/model.h"
#include "liberty/reader.h"
#include "spice/engine.h"

namespace ebcml::chr {

// What we measured for one kit timing group, in our orientation (constraints: index_1 = related).
struct KitGroupResult {
  KitArcRef arc;
  bool check = false;
  std::map<std::string, liberty::Table> tables;    // cell_rise ..., or rise/fall_constraint (pushout)
  std::map<std::string, liberty::Table> passfail;  // checks: the pass-fail criterion's tables
  std::map<std::string, liberty::Table> width;     // checks: the pushout bracket widths reached
  std::string state, outcome;                      // the state simulated; switching/holding/through
  int transients = 0, points = 0, limited = 0;     // checks
};

struct KitCellResult {
  std::string cell, kind;  // kind: see kit_cell_kind
  std::vector<KitGroupResult> groups;
  std::map<std::string, PinCap> caps;  // per input pin (the engine's pin_cap: charge over the ramp)
  std::map<std::string, KitPinCapState> caps_half;  // same state, charge to the 50 % point (kit_pin_cap.h)
  std::string error;                   // the first failing job's error; "" when every job passed
  int failed_jobs = 0;
  liberty::Cell liberty;  // our measurements as a Liberty cell (the kit's logic, our numbers)
};

// A cell's jobs for a pool; after they ran, finish() assembles the result.
class KitCellWork {
 public:
  KitCellWork(spice::Engine& eng, cells::CellSpec spec, const liberty::LibertyFile& lib, const std::string& cell,
              const KitOptions& ko);
  std::vector<std::function<void()>>& jobs() { return jobs_; }
  const std::vector<std::string>& job_names() const { return names_; }
  KitCellResult finish();

 private:
  struct State;
  std::shared_ptr<State> st_;
  std::vector<std::function<void()>> jobs_;
  std::vector<std::string> names_;
};

// Report grouping of a kit cell: simple gate, complex gate, xor, delay cell, three-state, flip-flop,
// flip-flop with reset/set, scan flip-flop, latch, latch with reset, negative latch with reset, clock gate.
std::string kit_cell_kind(const KitLogic& m, const liberty::LibertyFile& lib, const std::string& cell);

}  // namespace ebcml::chr
