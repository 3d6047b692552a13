#pragma once
// The book's SCL delay model, eq. (7.2) of §7.2 (derived in §7.4.1 as eq. 7.30 for region M):
//   tau = 0.35 Vsw (a / Vsw^2 + b Vsw / Iss^2 + (c + CL) / Iss)
// fitted by least squares on the relative error with normalised columns, and the variants that
// replace parts of it when the pure form misses on this kit, named by what they change:
//   -wn         a Iss/Vsw^2 (the NMOS capacitance through W_n of eq. 7.23b, Table 7.2) replaced by
//               k W_n with the pair's actual width (moderate inversion breaks W_n ~ Iss/Vsw^2)
//   -per-swing  one coefficient set per Vswing
//   eq7.42      the buffered form of §7.5: the follower's (CL + Cgs,buf)/g_m,buf replaces R_D CL, so
//               CL/Iss gets a free coefficient d (g_m,buf grows with I_SF = Iss)
//   eq7.42-2pole the same two stages of eq. (6.7)/(7.42), the internal gate tau1 = (eq. 7.2 at CL = 0)/ln 2
//               and the follower tau2 = (CL + C_gs,buf)/g_m,buf with g_m,buf = Iss/d (§6.3, eq. 6.8),
//               combined as the 50 % point of two real poles (fit/two_pole.h) instead of their sum:
//               the book's dominant-pole assumption (§6.3) fails when the follower runs at I_SF = Iss
//               with W_sf = W_n, where tau2 reaches and passes tau1 as CL grows (nonlinear fit)
// and what the book derives from (a, b, c): tau_min (7.3), Iss_opt_PDP (7.5), Iss_opt_delay (7.10),
// Iss for a delay target (7.7).
#include <map>
#include <string>
#include <vector>

namespace ebcml::fit {

struct DelaySample {
  double iss_a = 0, vswing_v = 0, cl_f = 0, w_n_m = 0;
  double tau_s = 0;
};

struct Form {
  bool buffered = false;  // eq. 7.42 instead of eq. 7.2
  bool wn = false;        // k W_n instead of a Iss/Vsw^2
  bool per_swing = false;
  bool two_pole = false;  // eq7.42-2pole (buffered only)
  std::string name() const;  // eq7.2, eq7.2-wn, eq7.42-wn-per-swing, eq7.42-2pole-wn-per-swing, ...
};

struct Coeffs {
  double a = 0;  // [V*s]: a Iss/Vsw^2 is a capacitance (eq. 7.28)
  double b = 0;  // [F*A/V]: b Vsw/Iss is a capacitance (eq. 7.28)
  double c = 0;  // [F]
  double d = 0;  // [V]: coefficient of CL/Iss in eq. 7.42 (eq. 7.2 fixes it at 0.35 Vsw);
                 //      -2pole: Iss/g_m,buf of the follower
  double k = 0;  // [F/m] of W_n (-wn)
  double e = 0;  // [F]: -2pole: C_gs,buf of eq. 6.8 (tau2 = d (CL + e)/Iss)
};

struct DelayModel {
  Form form;
  std::map<double, Coeffs> by_swing;  // per-swing: one entry per swing; else key 0
  // CL enters every form as cl_gain x CL: 1 for a fitted model; `ebcml faults` plants 1000 (a load
  // read in the wrong unit) to show playback catching it.
  double cl_gain = 1.0;
  // The model's delay; continuous in Vswing: a per-swing model is interpolated linearly in Vswing
  // between the delays of the two fitted swings around s.vswing_v (at a fitted swing, that swing's
  // set alone). Throws naming the fitted swing range when a per-swing model is asked outside it.
  double tau(const DelaySample& s) const;
  // The coefficient set fitted at exactly this swing (per-swing), or the single set.
  const Coeffs& coeffs_for(double vswing_v) const;
};

// Fits `form` to the samples; throws Error when the system is rank deficient or the nonlinear fit
// (-2pole, started from the linear eq. 7.42 fit) does not converge (names the form).
DelayModel fit_delay(const Form& form, const std::vector<DelaySample>& samples);

// Relative error (model - measured)/measured, in %.
double error_pct(const DelayModel& m, const DelaySample& s);

// eq. (7.3)
double tau_min_s(const Coeffs& c, double vswing_v);
// eq. (7.5); NaN when a or b is not positive
double iss_opt_pdp_a(const Coeffs& c, double vswing_v);
// eq. (7.10): the high-speed bias, where delay is twice tau_min (eq. 7.9)
double iss_opt_delay_a(const Coeffs& c, double vswing_v, double cl_f);
// eq. (7.7): the bias that meets tau_target; NaN when tau_target <= tau_min (no solution)
double iss_for_delay_a(const Coeffs& c, double vswing_v, double cl_f, double tau_target_s);

}  // namespace ebcml::fit
