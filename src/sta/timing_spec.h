#pragma once
// The timing spec (spec/timing.yaml): the SDC of `ebcml design` and `ebcml divider`, the derates, the
// rule of the Liberty limits, and the wires with the RC corner each process corner pairs with, derived
// from the kit's tech LEF (kit/tech_lef.h). The flows take these values from here only;
// tests/unit/test_timing_spec.cpp holds what they write to it.
#include <map>
#include <string>
#include <vector>

#include "kit/tech_lef.h"

namespace ebcml::sta {

// How OpenSTA's minimum period is found and the constraints around it (SI units).
struct SdcSpec {
  double period_lo_s = 0, period_hi_s = 0;  // bisection bracket: failing, passing
  double period_resolution_s = 0;
  double report_period_factor = 0;          // design: paths, power and ngspice's function check at this x the minimum
  double clock_transition_s = 0;
  double input_transition_s = 0;            // design only
  double input_delay_s = 0;                 // design only
  bool output_delay = false;                // false: no set_output_delay (the spec says "none")
  double output_load_f = 0;                 // per side of the pair
};

// R and C of a wire per um of the spec's layer at one corner, and the resistance of one via.
struct WireRc {
  std::string rc_corner;
  double r_per_um_ohm = 0, c_per_um_f = 0, via_ohm = 0;
  int vias_per_branch = 0;
  // A wire of `length_um` from the driver to one load: its capacitance and its series resistance.
  double cap_f(double length_um) const { return c_per_um_f * length_um; }
  double branch_res_ohm(double length_um) const { return r_per_um_ohm * length_um + vias_per_branch * via_ohm; }
};

struct TimingSpec {
  std::string path;
  SdcSpec design, divider;
  double derate_early = 1, derate_late = 1;
  bool lower_capacitance_to_max_transition = true;
  // Wires.
  std::string lef_path;  // absolute
  kit::LefLayer layer, via;
  int vias_per_branch = 0;
  double trunk_length_um = 0, length_per_load_um = 0;     // a design net
  std::map<std::string, double> divider_length_um;        // q1 .. q4
  struct RcCorner {
    double r_scale = 1, c_scale = 1;
  };
  std::map<std::string, RcCorner> rc_corners;
  std::map<std::string, std::string> corner_rc;           // process corner -> RC corner

  // The wire RC at a corner of corners.yaml; Error naming the spec file when the corner has no pair.
  WireRc rc(const std::string& corner) const;
  double divider_length(const std::string& net) const;
  // The environment tcl/design.tcl and tcl/divider.tcl read the SDC and the derates from (EBCML_*_PS,
  // EBCML_COUT_FF, EBCML_DERATE_EARLY / _LATE, EBCML_REPORT_FACTOR): every key, each script reads what
  // its flow has (the divider no inputs and no report factor).
  std::map<std::string, std::string> tcl_env(const SdcSpec& s) const;
};

// Loads and checks the spec: every number finite and in range, the LEF read for `layer` and `via`,
// every corner of `corners` paired with a defined RC corner. Errors name the file and the key.
TimingSpec load_timing_spec(const std::string& path, const std::string& kit_root, const std::vector<std::string>& corners);

// <project>/spec/timing.yaml with the kit from $PDK_ROOT and the project's corners.yaml, loaded once.
const TimingSpec& project_timing_spec();
std::string default_timing_spec_path();

}  // namespace ebcml::sta
