#pragma once
// f_T(I_C) of one npn13G2 (Nx = 1, the emitter count of the CML latch's switching pairs) measured
// in ngspice (decks/npn_ft.sp): one ac session over a log-spaced emitter-current grid at a fixed
// V_CB, f_T = f |h21| at 20 GHz. The peak-f_T current is where Kakani-Dai-Jaeger §3 and the book
// (§4.3.1, I_TF of Table 4.2: transit time rising with high injection) place the fastest bias; the
// CML delay grid spans 10 %...100 % of it. Each point also carries VBIC's own small-signal
// capacitances, to check the parameters read from the model file (kit/npn_params.h).
#include <vector>

#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::sizing {

struct NpnFtPoint {
  double ie_a = 0, ic_a = 0, ib_a = 0;
  double vbe_v = 0, vbc_v = 0;  // intrinsic junction voltages (VBIC's op)
  double vs1_v = 0;             // the substrate-junction node inside the subckt
  double ft_hz = 0, gm_s = 0;
  double cbe_f = 0, cbc_f = 0, cbep_f = 0, cbcp_f = 0;  // VBIC's op capacitances
};

struct NpnFt {
  double vcb_v = 0, f_hz = 0, nx = 1;
  std::vector<NpnFtPoint> points;  // ascending I_C
  double peak_ft_hz = 0, peak_ic_a = 0;  // parabola in log I_C through the three best points
};

inline constexpr double kFtFrequencyHz = 20e9;

// ie_a: the emitter currents (default: 24 log-spaced from 0.1 mA to 8 mA). Throws Error naming the
// deck when a point fails or when the peak is at an end of the grid.
NpnFt measure_npn_ft(spice::Engine& eng, const kit::Corner& corner, double vcb_v = 0.0,
                     std::vector<double> ie_a = {});

}  // namespace ebcml::sizing
