#pragma once
// The open-circuit time-constant delay of the series-gated CML D latch by Kakani, Dai and Jaeger
// (references/kakani-dai-jaeger-cml-delay-keep-alive.txt, §2): CK -> Q with the data inputs held
// and a step on the clock pair, as the sum of the lower transistors' time constants (1a)-(1d),
// the upper transistors' (2a)-(2i), t_total = 0.69 (t_lower + t_upper) (3a)-(3c), every junction
// capacitance its zero-bias value times the coefficient K of eq. (4), which is eq. (1.13) of the
// book written for forward voltages V1 < V2 around the junction's bias.
// An independent calculator: nothing is fitted; the device values come from the kit's card
// (kit/npn_params.h) through fit/cml_bias.h, like the book models they are compared with.
//
// How the paper is read where it leaves a gap:
//  - (3a) sums tau_pi, tau_bcil, tau_bc1 and tau_csl, but (1a)-(1d) define no tau_bc1: the lower
//    transistor's remaining B-C time constant is the extrinsic one of (1b), so tau_bc1 is read as
//    tau_bcxl (each of C_bcx, C_bci and C_cs of the lower transistor then counts once).
//  - (2b)/(2d) name C_bc3, C_bc5 beside the extrinsic C_bcx3, C_bcx5 of (2c)/(2e): C_bc3, C_bc5 are
//    read as the intrinsic parts (behind r_bu), so no capacitance counts twice.
//  - r_mu in (1b)-(1d) stands where the book's eq. (4.19) has r_pi,u (which it approximates as
//    1/g_m): the resistance seen down into the upper transistor's base-emitter, read as r_pi,u.
//  - R_c beside r_bu in (1b)-(1d), (2b), (2c) and (2h) is the output resistance of the gate that
//    drives the data inputs (as in the book's eq. 4.18-4.19); the testbench's ideal sources make it
//    CmlCell::r_src_ohm. The cross-coupled pair's 2 R_c in (2d)/(2e) is this gate's own.
//  - C_pi = K C_je + cbeo + g_m tau_F (the hybrid-pi B-E capacitance at the bias); C_load = C_L.
//  - K of eq. (4) over V0 -/+ dv, V0 each junction's voltage at the switching threshold (both
//    transistors of a pair at I_SS/2): dv = 0.15 V for the paper's "+-150 mV", or a quarter of the
//    cell's differential swing (each node moves V_SWING/2 peak to peak).
// The paper gives no D -> Q form (its worst case is the clock step); only CK -> Q is computed.
#include "fit/cml_bias.h"

namespace ebcml::fit {

inline constexpr double kOctcPaperSwingV = 0.15;  // eq. (4): "+-150 mV"

struct OctcTerms {
  double tau_pi = 0, tau_bcxl = 0, tau_bcil = 0, tau_csl = 0;                                  // (1a)-(1d)
  double tau_pi3 = 0, tau_bc3 = 0, tau_bcx3 = 0, tau_bc5 = 0, tau_bcx5 = 0, tau_cs3 = 0,      // (2a)-(2g)
      tau_cs5 = 0, tau_je4 = 0, tau_load = 0;                                                  // (2h), (2i)
  double t_lower() const;  // (3a), tau_bc1 read as tau_bcxl
  double t_upper() const;  // (3b)
  double t_total() const;  // (3c)
};

// dv_v: the half-swing of eq. (4) (kOctcPaperSwingV, or vswing/4 for the cell's own swing).
OctcTerms octc_terms(const CmlCell& c, const CmlPoint& p, double dv_v);
inline double octc_tau_s(const CmlCell& c, const CmlPoint& p, double dv_v) { return octc_terms(c, p, dv_v).t_total(); }

// K of eq. (4) for a junction at bias v0 over v0 -/+ dv.
double octc_k(const Junction& j, double v0, double dv);

}  // namespace ebcml::fit
