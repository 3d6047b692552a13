#pragma once
// One cell of a library under the independent check (`ebcml xcheck`), as the check's own testbenches
// see it. It shares only the cell netlist (cells/cells.yaml: the netlist file, its ports and which
// inputs are lower-level) and the runner with characterisation; every level and bias comes from what
// the library file itself states: the corner (default_operating_conditions), the supplies
// (voltage_map), the cell's bias and swing (its comment: "Iss = ... uA measured ..., VBN = ... V",
// "Vswing = ... V measured"), the level shift of lower-level pins and the constraint load (header).
#include <map>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "deck/render.h"
#include "kit/corner.h"
#include "liberty/reader.h"

namespace ebcml::xcheck {

// The two sides of an input pair at logic 1 (P at hi, N at lo) and at logic 0 (swapped).
struct PairLevels {
  double hi_v = 0, lo_v = 0;
};

struct Bench {
  const cells::Cell* cell = nullptr;  // netlist, subckt, ports, pins, sequential kind, clock/data pins
  kit::Corner corner;                 // the library's operating condition, from corners.yaml
  std::string lib_path;               // the library under check (messages)
  double vsup_v = 0;                  // the cell's supply (VDD or VCC) from the library's voltage_map
  double vbn_v = 0, vbs_v = 0;        // stated biases (vbs_v: cells with follower tails)
  double iss_a = 0, vswing_v = 0;     // stated Iss (per tail) and differential output swing
  double constraint_load_f = 0;       // per output side during setup/hold/pulse width (header)
  std::map<std::string, PairLevels> inputs;  // every input pin (upper or lower level)
  // The header's settle rule ("Settle time after each event: 1 ns + 15 kOhm x load, scaled by R_D /
  // 2 kOhm for a cell whose measured R_D = Vswing/(2 Iss) exceeds 2 kOhm") and constraint accuracy
  // ("Constraint values are accurate to +-A ps").
  double settle_base_s = 0, settle_ohm = 0, settle_rd_ref_ohm = 0;
  double constraint_accuracy_s = 0;
  int chain_stages = 0;  // the latch min_pulse_width's two-phase chain ("chain of the latch itself, N like latches")

  double rd_ohm() const { return vswing_v / (2 * iss_a); }  // eq. 2.43
  // The settle time after an event at load cl_f per side, by the header's rule.
  double settle_s(double cl_f) const;

  // Deck variables of every xcheck deck: the corner's (kit::corner_vars: models, temp_c, ...), and
  //   {{netlist}}  the cell's netlist file (for .include)
  //   {{dut}}      "XDUT <nodes> <subckt>": pin X's pair on nodes x_p / x_n (lower case), the supply
  //                on node sup, VSS on 0, biases on vbn / vbs / vbp; an inverter's outputs swapped
  //   {{bias}}     the sources: VSUP sup 0 <vsup>, VBN vbn 0 <vbn>, VBS / VBP where the cell has them
  //   {{vsup}}     the supply voltage
  deck::Vars vars() const;
  // Lines holding input `pin` at logic `value` (sources V<PIN>_P / V<PIN>_N on x_p / x_n).
  std::string held(const std::string& pin, int value) const;
  const PairLevels& levels(const std::string& pin) const;  // Error naming the library without it
};

// One bench per cell of the library that cells/cells.yaml knows (a cell it does not know is an
// Error naming the library and the cell).
std::vector<Bench> read_benches(const liberty::LibertyFile& lib, const cells::Catalog& catalog,
                                const std::vector<kit::Corner>& corners);

}  // namespace ebcml::xcheck
