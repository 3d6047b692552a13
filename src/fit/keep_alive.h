#pragma once
// The keep-alive bias split of Kakani-Dai-Jaeger (§4-5) simulated on the npn13G2 CML latch: at
// 10-30 % of the peak-f_T current, the clock pair's tail gives up kKeepAliveFraction of I_SS to a
// current source on the data pair's emitters (total unchanged, the data transistors always on).
// Measured against the plain latch at the same I_SS, swing and load: CK -> Q delay (the paper's
// 363 -> 313 ps on its divider) and the output levels: transparent, held, and held with D against
// the stored value (where the steered keep-alive current cuts the swing: the paper's "trade noise
// margin for speed"), with the noise margin the reduced swing leaves (nm/bipolar_dc.h).
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::fit {

inline constexpr double kKeepAliveFraction = 0.2;  // "reduce ... by about 20 %" (paper §4)
inline const std::vector<double> kKeepAliveIssFrac = {0.1, 0.2, 0.3};  // of the peak-f_T current
inline const std::vector<double> kKeepAliveLoadsF = {0.0, 20e-15};

struct KeepAliveLevels {
  double vbn_v = 0, i_total_a = 0;
  double v_transparent = 0, v_hold = 0, v_hold_against = 0;  // differential output level v(Q_P) - v(Q_N) (V)
  // NM of the next gate (the plain latch's transfer, nm/bipolar_dc.h) driven by the held-against
  // level: the transparent-state NM less the level lost.
  double nm_hold_against_v = 0;
};

struct KeepAlivePoint {
  double iss_a = 0, vswing_v = 0, cl_f = 0;
  double tau_plain_s = 0, tau_ka_s = 0;
  double change_pct() const { return 100.0 * (tau_ka_s - tau_plain_s) / tau_plain_s; }
};

struct KeepAliveResult {
  std::string cell, corner;
  double peak_ic_a = 0, vswing_v = 0;
  std::vector<double> iss;
  std::vector<KeepAliveLevels> plain, ka;  // per Iss
  std::vector<KeepAlivePoint> points;      // per Iss x CL
};

KeepAliveResult run_keep_alive(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell);
std::string keep_alive_markdown(const KeepAliveResult& r);

}  // namespace ebcml::fit
