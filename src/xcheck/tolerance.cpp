#include "xcheck/tolerance.h"

#include <cmath>

#include <fmt/format.h>

#include "defaults.h"
#include "util/error.h"

namespace ebcml::xcheck {

using namespace defaults;

const std::vector<Tolerance>& tolerances() {
  // One line per part of a tolerance, so that each gate has its marker.
  static const std::vector<Tolerance> t = {
      {"delay", kXcheckDelayPct / 100,  // gate: xcheck.delay_pct
       kXcheckDelayPs * 1e-12, "ps", 1e-12},  // gate: xcheck.delay_ps
      {"clock_to_q", kXcheckDelayPct / 100,  // gate: xcheck.clock_to_q_pct
       kXcheckDelayPs * 1e-12, "ps", 1e-12},  // gate: xcheck.clock_to_q_ps
      {"transition", kXcheckDelayPct / 100,  // gate: xcheck.transition_pct
       kXcheckDelayPs * 1e-12, "ps", 1e-12},  // gate: xcheck.transition_ps
      // the sense the run shows (+1 / -1, 0 for non_unate) against the library's: equal or not
      {"timing_sense", 0, 0, "", 1},  // gate: xcheck.timing_sense
      {"setup", 0, kXcheckConstraintPs * 1e-12, "ps", 1e-12},  // gate: xcheck.setup_ps
      {"hold", 0, kXcheckConstraintPs * 1e-12, "ps", 1e-12},  // gate: xcheck.hold_ps
      {"min_pulse_width", kXcheckPulseWidthPct / 100,  // gate: xcheck.min_pulse_width_pct
       kXcheckPulseWidthPs * 1e-12, "ps", 1e-12},  // gate: xcheck.min_pulse_width_ps
      {"internal_power", kXcheckPowerPct / 100,  // gate: xcheck.internal_power_pct
       kXcheckEnergyFj * 1e-15, "fJ", 1e-15},  // gate: xcheck.internal_power_fj
      {"leakage_power", kXcheckLeakagePct / 100, 0, "nW", 1e-9},  // gate: xcheck.leakage_power_pct
      {"cell_leakage_power", kXcheckLeakagePct / 100, 0, "nW", 1e-9},  // gate: xcheck.cell_leakage_power_pct
      {"capacitance", kXcheckCapacitancePct / 100, 0, "fF", 1e-15},  // gate: xcheck.capacitance_pct
      {"max_transition", kXcheckLimitPct / 100, 0, "ps", 1e-12},  // gate: xcheck.max_transition_pct
      {"max_capacitance", kXcheckLimitPct / 100, 0, "fF", 1e-15},  // gate: xcheck.max_capacitance_pct
      // the Iss (A) a cell's comment states with its VBN, against its .op
      {"bias", kXcheckBiasPct / 100, 0, "", 1},  // gate: xcheck.bias_pct
  };
  return t;
}

const Tolerance& tolerance(const std::string& type) {
  for (auto& t : tolerances())
    if (t.type == type) return t;
  throw Error(4009, fmt::format("xcheck: no tolerance for entry type '{}'", type));
}

bool mismatch(const Tolerance& t, double library, double check) {
  if (!std::isfinite(library) || !std::isfinite(check)) return true;
  return std::abs(library - check) > std::max(t.rel * std::abs(check), t.abs);
}

}  // namespace ebcml::xcheck
