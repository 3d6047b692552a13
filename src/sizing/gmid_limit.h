#pragma once
// The gain an SCL pair can reach on this kit: Av = (gm/Id) Vswing/4 (eq. 2.44 with R_D of eq. 7.15),
// so Av <= (gm/Id)max Vswing/4. Measured on sg13_lv_nmos at minimum length for a few widths in one
// DC session (decks/gmid_limit.sp): gm/Id max, the current density where it is reached, and the
// density (hence the pair width at Id = Iss/2) that given gains need.
#include <vector>

#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::sizing {

struct GmIdWidth {
  double w_m = 0;
  double gmid_max = 0;              // 1/V
  double dens_lo = 0, dens_hi = 0;  // A/m: band where gm/Id >= 0.99 gm/Id max
  std::vector<double> dens_for_av;  // A/m at the gm/Id each asked gain needs (strong-inversion side)
};

struct GmIdLimit {
  double vswing_v = 0;
  std::vector<double> av;  // gains asked (gm/Id = 4 Av / Vswing)
  std::vector<GmIdWidth> widths;
  double av_max() const;   // (gm/Id)max Vswing/4 over the widths
};

// Three gains are asked (av.size() == 3); each must need less than the measured gm/Id max, else the
// deck's measurement fails and the Error names it.
GmIdLimit measure_gmid_limit(spice::Engine& eng, const kit::Corner& corner, double vswing_v,
                             const std::vector<double>& av);

}  // namespace ebcml::sizing
