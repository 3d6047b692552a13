#pragma once
// The book's delay models of the bipolar CML D latch (book §4.9, Fig. 4.18; cells/cml_latch_*.sp):
//   CK -> Q, simple:   eq. (4.18) (the MUX/XOR lower-input delay of §4.6) with the load C_L' of
//                      eq. (4.24): C_L plus the Miller input capacitance of the cross-coupled pair;
//   CK -> Q, accurate: eq. (4.22) with K_1..K_5 and C_L' = C_L + C_6 of eq. (4.25);
//   D -> Q, simple:    eq. (4.20) (the upper-input delay, the inverter's eq. 4.7 loaded by C_eq of
//                      eq. 4.21) with C_L' of eq. (4.24);
//   D -> Q, accurate:  eq. (4.8) (§4.4: K_be, K_D, K_bci, K_bcx, K_cs) with C_L' = C_L + C_6 of
//                      eq. (4.25), "the same way" as CK -> Q (§4.9).
// The simple forms take every junction capacitance linearised by eq. (1.12)-(1.13) over the
// voltages of Table 4.1 (Table 4.6 for the lower pair; small-signal values where the book says
// so), C_D of eq. (4.6). The accurate forms keep those where the book keeps them and fit the
// coefficients by minimising the functional (4.9), the sum of relative errors (not squares), on
// measured delays.
//
// Readings specific to this cell (stated once here, cited where used):
//  - the upper inputs are driven by a source of resistance r_src (CmlCell): the book's "R_C of
//    the previous gate" in eq. (4.18)-(4.19) is that resistance, 0 for the ideal-source testbench;
//    the cross-coupled pair's bases are this gate's outputs, so their 2 R_C stays;
//  - the lower (clock) pair sits under the collector-level inputs by one V_BE (emitter followers
//    inside the cell), so its B-C junction moves between -V_SWING/2 and 0 and its collector (the
//    upper pair's emitters) sits at VCC - V_BE,on;
//  - VBIC splits B-C into cjc (intrinsic) and cjep (extrinsic) junctions instead of XCJC
//    (eq. 4.3); the fixed overlaps cbeo, cbco are added unscaled.
#include <array>
#include <string>
#include <vector>

#include "fit/cml_bias.h"

namespace ebcml::fit {

enum class CmlArc { ck_q, d_q };

// The six coefficients of the book's accurate forms, then K_L on the load term and c_W on the
// load device's width (see fit_cml_accurate).
inline constexpr size_t kCmlCoeffs = 8;
// Start (and prior) of c_W: about the drain-side capacitance per width of a triode PMOS load.
inline constexpr double kLoadCapPerWidth = 1e-9;  // F/m = 1 fF/um
const char* to_string(CmlArc a);

// The simple models (no fitted coefficient).
double cml_simple_tau_s(const CmlCell& c, CmlArc arc, const CmlPoint& p);
// The cross-coupled pair's Miller input capacitance the latch adds to its load, eq. (4.24):
// C_bcx5,6 (1 + I_SS R_C / (2 V_T)).
double cml_miller_load_f(const CmlCell& c, const CmlPoint& p);

// The accurate models: tau = x . basis(p), linear in
//   CK -> Q (4.22): x = [K1, K1 K2, K1 K3, K1 K5, K1 K4, C6, K_L, c_W]
//   D -> Q  (4.8):  x = [K_be, K_D, K_bci, K_bcx, K_cs, C6, K_L, c_W]
// where the book's load term 0.69 R_C (C_L + C6) (eq. 4.22, 4.25) becomes
// 0.69 R_C (K_L C_L + C6 + c_W W_load):
//  - K_L: the measured slope of the delay in C_L is 1.3-2.7 % above 0.69 R_C on cml_latch_r at
//    tt (the 50 % point of a step response with the cell's other poles, not a lone one); held at
//    1 that offset is a -2 % error at every loaded point;
//  - c_W: a PMOS load (cml_latch_p) adds its own drain-side capacitance, about proportional to its
//    width, which the sizer grows faster than I_SS near the top of the grid (3 -> 70 um at
//    Vswing 0.4 V): the delay rises again there. W_load = 0 for rppd, where c_W stays at its prior.
struct CmlAccurate {
  CmlArc arc = CmlArc::ck_q;
  std::array<double, kCmlCoeffs> x{};
  double tau_s(const CmlCell& c, const CmlPoint& p) const;
  // The book's coefficients (K1..K5, C6 for CK -> Q; K_be, K_D, K_bci, K_bcx, K_cs, C6 for D -> Q),
  // then K_L and c_W.
  std::array<double, kCmlCoeffs> coefficients() const;
  static std::array<const char*, kCmlCoeffs> names(CmlArc arc);
};

std::array<double, kCmlCoeffs> cml_accurate_basis(const CmlCell& c, CmlArc arc, const CmlPoint& p);
// The coefficients the simple model implies (eq. 1.13 values, K1 = 0.69, C6 = the Miller load of
// eq. 4.24, plus C_eq of eq. 4.21 for D -> Q, at the given swing; K_L = 1; c_W =
// kLoadCapPerWidth): the start and the prior of the fit.
CmlAccurate cml_simple_as_accurate(const CmlCell& c, CmlArc arc, double vswing_v);

struct CmlSample {
  CmlPoint p;
  double tau_s = 0;
};

// Minimises S = sum |tau_model - tau|/tau (eq. 4.9) over the samples by iteratively reweighted
// least squares, plus a small pull toward the simple model's coefficients (kPriorWeight, on the
// coefficients scaled by their prior) that only decides directions the data leave flat: K_bcx,
// K_cs and C6 all multiply about R_C, so (4.9) alone barely tells them apart. The coefficients
// are not bounded: a negative K where terms are near-collinear is reported as it comes. Throws
// Error naming the arc when the system is singular.
CmlAccurate fit_cml_accurate(const CmlCell& c, CmlArc arc, const std::vector<CmlSample>& train);

inline constexpr double kPriorWeight = 0.001;

}  // namespace ebcml::fit
