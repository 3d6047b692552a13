#pragma once
// Book §7.3 sizing (Table 7.1) of one cell for a list of (Iss, Vswing, Av) points, verified on the
// cell itself: the device curves give the first sizes (Rd = Vswing/(2 Iss), eq. 7.15; PMOS Wmin with
// L grown below I_HIGH, eq. 7.22a, Lmin with W grown above, eq. 7.22b; NMOS Lmin with W for Av,
// eq. 7.23b, Wmin below I_LOW, eq. 7.23a), then `op` sessions on the cell correct them until the
// measured swing is within 0.5 % and Av within 1.5 % of the target (the acceptance is 1 % and 3 %),
// and the tail bias gives Iss.
#include <map>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "kit/corner.h"
#include "sizing/device_curves.h"
#include "spice/engine.h"

namespace ebcml::sizing {

enum class Region { L, M, H };
const char* region_name(Region r);

struct Target {
  double iss_a = 200e-6;
  double vswing_v = 0.6;
  double av = 2.0;
};

struct SizedPoint {
  Target target;
  Region region = Region::M;             // Table 7.1, read from the sizes
  double load_u = 0;                     // ln(L/W) of the load
  std::map<std::string, double> params;  // subckt parameters and the testbench biases vbn, vbs
  // Measured on the sized cell by ngspice.
  double vswing_v = 0, av = 0, iss_a = 0, isf_a = 0;
  double level_shift_v = 0;  // level shifter: drop of its common-mode resistor (0 for other cells)
  std::map<std::string, double> headroom_v;  // tail / lower / upper: Vds - Vdsat (MOS), Vce (npn)
  int iterations = 0;
};

struct Limits {
  double i_low_a = 0;   // eq. 7.21: below it W_n = W_min
  double i_high_a = 0;  // eq. 7.16: above it the load is minimum length and grows in W
};

class Sizer {
 public:
  Sizer(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell);

  Limits limits(double vswing_v, double av);
  std::vector<Limits> limits(const std::vector<double>& swings, double av);  // one batched sizing call
  std::vector<SizedPoint> size(const std::vector<Target>& targets);
  // The committed netlist at this corner: sizes as they are (the netlist defaults), the tail bias
  // solved for iss_a; swing, Av and headroom measured. What a library at this corner uses.
  SizedPoint bias(double iss_a);
  // The same, with Iss solved so that the measured swing is vswing_v (a swing-holding replica bias).
  SizedPoint bias_for_swing(double vswing_v);
  // What a library at this corner uses: a PMOS-load SCL cell (its loads' gates at VSS) is biased
  // for the family's swing, every other cell for the family's Iss. The triode PMOS's resistance
  // moves with the corner far more than rppd's: measured on scl_dlatch_p at ss_1p08V_125C with the
  // Iss of tt, 1.29 V of swing for 0.6 V and every device of the stack out of saturation.
  SizedPoint library_bias();
  // Bias of the corner's supply for this cell (VDD or VCC).
  double supply_v() const;

 private:
  const DeviceCurves& curves(double vswing_v);
  spice::SweepSpec op_spec() const;

  spice::Engine& eng_;
  const kit::Corner& corner_;
  const cells::Cell& cell_;
  std::map<double, DeviceCurves> curves_;
};

// Convergence bounds of the sizing loop (tighter than the acceptance so that the check holds).
inline constexpr double kSwingTol = 0.005;
inline constexpr double kAvTol = 0.015;
inline constexpr double kIssTol = 0.002;

}  // namespace ebcml::sizing
