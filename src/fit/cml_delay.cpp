#include "fit/cml_delay.h"

#include <cmath>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::fit {

namespace {

constexpr double kLn2 = 0.69;  // the single-pole 50 % factor of eq. (4.4)

// Linearised capacitances of the latch at a point (book Table 4.1, Table 4.6, eq. 1.12-1.13).
struct Caps {
  // upper pair (D), switching or standing: B-C over -a..a, C-S over -VCC..-VCC+a (Table 4.1)
  double bci_u = 0, bcx_u = 0, cs_u = 0;
  double je_u = 0;  // switching upper transistor (D -> Q): V_BE,on - a .. V_BE,on (Table 4.1)
  double cd = 0;    // eq. (4.6): 2 tau_F / R_C
  // lower pair (CK): B-C over -a..0 (one V_BE under the collector levels), B-E as Table 4.1,
  // C-S small-signal at its collector VCC - V_BE,on (Table 4.6 marks it small-signal)
  double bci_l = 0, bcx_l = 0, cs_l = 0, je_l = 0;
  // upper transistors while the lower pair switches (Table 4.6: small-signal): Q3 on, Q4 off
  double be3 = 0, je4 = 0;
  double miller56 = 0;  // eq. (4.24): C_bcx5,6 (1 + I_SS R_C / (2 V_T))
  double ceq = 0;       // eq. (4.21): C_bci5,6 + C_bcx5,6 + C_cs5,6
};

Caps caps(const CmlCell& c, const CmlBias& b) {  // NOLINT(readability-function-size)
  Caps k;
  const double a = b.a, vcc = c.vcc_v;
  k.bci_u = k_eq(b.bci, -a, a) * b.bci.cj0_f;
  k.bcx_u = k_eq(b.bcx, -a, a) * b.bcx.cj0_f + b.cbco;
  k.cs_u = k_eq(b.cs, -vcc, -vcc + a) * b.cs.cj0_f;
  k.je_u = k_eq(b.je, b.vbe_on - a, b.vbe_on) * b.je.cj0_f + b.cbeo;
  k.cd = 2.0 * b.tf / b.rc_load;
  k.bci_l = k_eq(b.bci, -a, 0.0) * b.bci.cj0_f;
  k.bcx_l = k_eq(b.bcx, -a, 0.0) * b.bcx.cj0_f + b.cbco;
  k.cs_l = cj_ratio(b.cs, -(vcc - b.vbe_on)) * b.cs.cj0_f;
  k.je_l = k.je_u;
  k.be3 = cj_ratio(b.je, b.vbe_half) * b.je.cj0_f + b.cbeo + b.gm * b.tf;  // g_m tau_F (§4.6)
  k.je4 = cj_ratio(b.je, b.vbe_half - a) * b.je.cj0_f + b.cbeo;
  k.miller56 = k.bcx_u * (1.0 + b.gm * b.rc_load);
  k.ceq = k.bci_u + k.bcx_u + k.cs_u;
  return k;
}

// R_eq of eq. (4.19) at the upper pair's common emitter: r_e + (r_pi + r_b + r_src)/(1 + beta_F).
double r_eq(const CmlCell& c, const CmlBias& b) { return b.re + (b.rpi + b.rb + c.r_src_ohm) / (1.0 + b.beta); }

// The lower-input (CK) terms of eq. (4.18)/(4.22) that carry no K_2..K_5.
struct LowerTerms {
  double be_j = 0, be_d = 0;  // (r_e + r_b)/(1 + g_m r_e) times C_je1 and C_D1
  double rest = 0;            // Miller on C_bci1, the inner collector, 1/g_m C_be3, C_je4
};

LowerTerms lower_terms(const CmlCell& c, const CmlBias& b, const Caps& k) {
  LowerTerms t;
  const double re_eff = 1.0 + b.gm * b.re, req = r_eq(c, b);
  t.be_j = (b.re + b.rb) / re_eff * k.je_l;
  t.be_d = (b.re + b.rb) / re_eff * k.cd;
  t.rest = b.rb * k.bci_l * (1.0 + b.gm * (b.rc + req) / re_eff)  // Miller on C_bci1
           + (b.rc + req) * (k.bci_l + k.bcx_l + k.cs_l)           // inner collector node
           + k.be3 / b.gm                                          // Q3's B-E seen from its emitter
           + (c.r_src_ohm + b.rb + 2.0 * b.re) * k.je4;            // Q4 off
  return t;
}

// Zero-bias capacitances of eq. (4.8)/(4.22).
double cbc0(const CmlBias& b) { return b.bci.cj0_f + b.bcx.cj0_f + b.cbco; }

}  // namespace

const char* to_string(CmlArc a) { return a == CmlArc::ck_q ? "CK->Q" : "D->Q"; }

double cml_miller_load_f(const CmlCell& c, const CmlPoint& p) { return caps(c, cml_bias(c, p)).miller56; }

double cml_simple_tau_s(const CmlCell& c, CmlArc arc, const CmlPoint& p) {
  const CmlBias b = cml_bias(c, p);
  const Caps k = caps(c, b);
  const double clp = p.cl_f + k.miller56;  // eq. (4.24)
  if (arc == CmlArc::ck_q) {
    // eq. (4.18) with C_L' (4.24)
    const LowerTerms t = lower_terms(c, b, k);
    double tau = t.be_j + t.be_d + t.rest;
    tau += (b.rc_load + c.r_src_ohm + b.rc + b.rb) * k.bci_u + (b.rc_load + c.r_src_ohm + b.rc) * k.bcx_u;  // C_bc3
    tau += (2.0 * b.rc_load + b.rc + b.rb) * k.bci_u + (2.0 * b.rc_load + b.rc) * k.bcx_u;                // C_bc5
    tau += (b.rc_load + b.rc) * 2.0 * k.cs_u;                                                             // C_cs3,5
    tau += b.rc_load * clp;
    return kLn2 * tau;
  }
  // eq. (4.20) (= eq. 4.7 of the upper pair) with C_L' (4.24) and C_eq (4.21)
  const double rb = b.rb + c.r_src_ohm, re_eff = 1.0 + b.gm * b.re;
  double tau = (b.re + rb) / re_eff * (k.je_u + k.cd);
  tau += rb * k.bci_u * (1.0 + b.gm * (b.rc + b.rc_load) / re_eff);
  tau += (b.rc + b.rc_load) * (k.bci_u + k.bcx_u + k.cs_u);
  tau += b.rc_load * (clp + k.ceq);
  return kLn2 * tau;
}

std::array<double, kCmlCoeffs> cml_accurate_basis(const CmlCell& c, CmlArc arc, const CmlPoint& p) {
  const CmlBias b = cml_bias(c, p);
  const Caps k = caps(c, b);
  // The output node's own terms, common to both arcs: 0.69 R_C (K_L C_L + C6 + c_W W_load) (eq.
  // 4.25; K_L and c_W see fit_cml_accurate).
  const double out = kLn2 * b.rc_load;
  if (arc == CmlArc::ck_q) {
    // eq. (4.22): K1 {(.)(C_je1 + K2 C_D1) + ... + (2R_C + r_cu + r_bu)(K3 C_bc03 + K5 C_bc05)
    //                 + K4 (R_C + r_cu)(C_cs03 + C_cs05) + ...} + 0.69 R_C (C_L + C6)
    const LowerTerms t = lower_terms(c, b, k);
    return {t.be_j + t.rest,
            t.be_d,
            (b.rc_load + c.r_src_ohm + b.rc + b.rb) * cbc0(b),  // Q3: this gate's R_C + the source's
            (2.0 * b.rc_load + b.rc + b.rb) * cbc0(b),          // Q5: both ends are this gate's outputs
            (b.rc_load + b.rc) * 2.0 * b.cs.cj0_f,
            out,
            out * p.cl_f,
            out * p.load_w_m};
  }
  // eq. (4.8) with C_L + C6 (4.25)
  const double rb = b.rb + c.r_src_ohm, re_eff = 1.0 + b.gm * b.re;
  return {kLn2 * (b.re + rb) / re_eff * (b.je.cj0_f + b.cbeo),
          kLn2 * (b.re + rb) / re_eff * k.cd,
          kLn2 * (rb * b.bci.cj0_f * (1.0 + b.gm * (b.rc + b.rc_load) / re_eff) + (b.rc + b.rc_load) * b.bci.cj0_f),
          kLn2 * (b.rc + b.rc_load) * (b.bcx.cj0_f + b.cbco),
          kLn2 * (b.rc + b.rc_load) * b.cs.cj0_f,
          out,
          out * p.cl_f,
          out * p.load_w_m};
}

double CmlAccurate::tau_s(const CmlCell& c, const CmlPoint& p) const {
  auto f = cml_accurate_basis(c, arc, p);
  double t = 0;
  for (size_t j = 0; j < kCmlCoeffs; ++j) t += x[j] * f[j];
  return t;
}

std::array<double, kCmlCoeffs> CmlAccurate::coefficients() const {
  if (arc == CmlArc::d_q) return x;
  const double k1 = x[0];  // x = [K1, K1 K2, K1 K3, K1 K5, K1 K4, C6, K_L, c_W]
  return {k1, x[1] / k1, x[2] / k1, x[4] / k1, x[3] / k1, x[5], x[6], x[7]};
}

std::array<const char*, kCmlCoeffs> CmlAccurate::names(CmlArc arc) {
  if (arc == CmlArc::ck_q) return {"K1", "K2", "K3", "K4", "K5", "C6", "K_L", "c_W"};
  return {"K_be", "K_D", "K_bci", "K_bcx", "K_cs", "C6", "K_L", "c_W"};
}

CmlAccurate cml_simple_as_accurate(const CmlCell& c, CmlArc arc, double vswing_v) {
  // The simple model's capacitances over the zero-bias ones (Iss cancels in these ratios except in
  // C_D, which both forms share), at a mid-grid current.
  const CmlPoint p{1e-3, vswing_v, 0};
  const CmlBias b = cml_bias(c, p);
  const Caps k = caps(c, b);
  CmlAccurate m;
  m.arc = arc;
  if (arc == CmlArc::ck_q) {
    const double kbc = (k.bci_u + k.bcx_u) / cbc0(b), kcs = k.cs_u / b.cs.cj0_f;
    m.x = {kLn2, kLn2, kLn2 * kbc, kLn2 * kbc, kLn2 * kcs, k.miller56, 1.0, kLoadCapPerWidth};
  } else {
    m.x = {(k.je_u) / (b.je.cj0_f + b.cbeo), 1.0, k.bci_u / b.bci.cj0_f, k.bcx_u / (b.bcx.cj0_f + b.cbco),
           k.cs_u / b.cs.cj0_f, k.miller56 + k.ceq, 1.0, kLoadCapPerWidth};
  }
  return m;
}

CmlAccurate fit_cml_accurate(const CmlCell& c, CmlArc arc, const std::vector<CmlSample>& train) {
  const size_t n = train.size();
  const Eigen::Index m = static_cast<Eigen::Index>(kCmlCoeffs);
  if (n < kCmlCoeffs)
    throw Error(1801, fmt::format("fit {}: {} training points for {} coefficients", to_string(arc), n, kCmlCoeffs));
  // Rows in relative terms: x . f_i / tau_i - 1.
  Eigen::MatrixXd A(static_cast<Eigen::Index>(n), m);
  Eigen::VectorXd y(n);
  for (size_t i = 0; i < n; ++i) {
    auto f = cml_accurate_basis(c, arc, train[i].p);
    for (size_t j = 0; j < kCmlCoeffs; ++j) A(i, j) = f[j] / train[i].tau_s;
    y(i) = 1.0;
  }
  // Prior (the simple model's values at the middle swing of the samples) and its scale.
  double vmin = 1e9, vmax = 0;
  for (auto& s : train) vmin = std::min(vmin, s.p.vswing_v), vmax = std::max(vmax, s.p.vswing_v);
  const CmlAccurate prior = cml_simple_as_accurate(c, arc, 0.5 * (vmin + vmax));
  Eigen::VectorXd scale(m);
  for (size_t j = 0; j < kCmlCoeffs; ++j) scale(static_cast<Eigen::Index>(j)) = std::max(std::fabs(prior.x[j]), 1e-30);
  // Work in scaled unknowns u = x/scale. IRLS for the L1 functional (4.9): weights 1/|r_i|, floored.
  Eigen::MatrixXd As = A * scale.asDiagonal();
  Eigen::VectorXd u = Eigen::VectorXd::Ones(m);
  Eigen::VectorXd w = Eigen::VectorXd::Ones(static_cast<Eigen::Index>(n));
  for (int it = 0; it < 200; ++it) {
    Eigen::MatrixXd M = As.transpose() * w.asDiagonal() * As;
    Eigen::VectorXd rhs = As.transpose() * w.asDiagonal() * y;
    M += kPriorWeight * Eigen::MatrixXd::Identity(m, m);
    rhs += kPriorWeight * Eigen::VectorXd::Ones(m);
    Eigen::LDLT<Eigen::MatrixXd> ldlt(M);
    if (ldlt.info() != Eigen::Success) throw Error(1802, fmt::format("fit {}: singular system", to_string(arc)));
    Eigen::VectorXd un = ldlt.solve(rhs);
    Eigen::VectorXd r = As * un - y;
    for (Eigen::Index i = 0; i < r.size(); ++i) w(i) = 1.0 / std::max(std::fabs(r(i)), 1e-5);
    double step = (un - u).norm();
    u = un;
    if (step < 1e-10) break;
  }
  CmlAccurate out;
  out.arc = arc;
  for (size_t j = 0; j < kCmlCoeffs; ++j) {
    const auto e = static_cast<Eigen::Index>(j);
    out.x[j] = u(e) * scale(e);
  }
  return out;
}

}  // namespace ebcml::fit
