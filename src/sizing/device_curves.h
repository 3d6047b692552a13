#pragma once
// Device curves of the kit measured by ngspice in one DC session (decks/curves.sp): what book
// §7.3 inverts to size a cell, taken from the real devices instead of the long-channel formulas
// (gm/Id on this kit depends on W at fixed L: narrow-width effects).
#include <vector>

#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::sizing {

inline constexpr double kWmin = 0.15e-6;   // sg13_lv_nmos/pmos minimum width
inline constexpr double kLmin = 0.13e-6;   // minimum length
inline constexpr double kRppdW = 0.5e-6;   // rppd width used for loads
inline constexpr double kRppdLmin = 0.5e-6;

struct DeviceCurves {
  double vswing_v = 0.6;
  std::vector<double> gmid_levels;           // gm/Id values (1/V) the NMOS table is read at
  std::vector<double> nmos_w;                // widths
  std::vector<std::vector<double>> nmos_id;  // [w][level]: drain current at that gm/Id
  std::vector<double> nmos_gmid_max;         // [w]
  std::vector<double> pmos_l, pmos_i_l;      // load current at W = Wmin versus L
  std::vector<double> pmos_w, pmos_i_w;      // load current at L = Lmin versus W
  std::vector<double> rppd_l, rppd_i;        // rppd current at Vswing/2 versus L (W = 0.5 um)

  // Drain current of an NMOS of width w at gm/Id = gmid (log-log interpolation over W and gm/Id).
  double nmos_current(double w, double gmid) const;
  // Width whose drain current at gm/Id = gmid is id; below Wmin returns Wmin (region L).
  double nmos_width_for(double id, double gmid) const;
  double pmos_current(double w, double l) const;  // on the measured lines W = Wmin or L = Lmin
  // (W, L) of the PMOS load that carries i at |Vds| = Vswing/2: Wmin and L grown below I_HIGH
  // (eq. 7.22a), Lmin and W grown above (eq. 7.22b).
  std::pair<double, double> pmos_size_for(double i) const;
  double i_high_pmos() const;  // eq. 7.16: the current the minimum PMOS gives at Vswing/2
  double rppd_length_for(double i) const;
};

// Measures the curves at a corner and swing (cached by the engine, so once per corner/swing).
DeviceCurves measure_curves(spice::Engine& eng, const kit::Corner& corner, double vswing_v);

// Monotonic interpolation in log-log space; x ascending. Extrapolates linearly in log-log.
double loglog_interp(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace ebcml::sizing
