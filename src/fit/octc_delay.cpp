#include "fit/octc_delay.h"

namespace ebcml::fit {

double OctcTerms::t_lower() const { return tau_pi + tau_bcil + tau_bcxl + tau_csl; }
double OctcTerms::t_upper() const {
  return tau_pi3 + tau_bc3 + tau_bcx3 + tau_bc5 + tau_bcx5 + tau_cs3 + tau_cs5 + tau_je4 + tau_load;
}
double OctcTerms::t_total() const { return 0.69 * (t_lower() + t_upper()); }

double octc_k(const Junction& j, double v0, double dv) { return k_eq(j, v0 - dv, v0 + dv); }

OctcTerms octc_terms(const CmlCell& c, const CmlPoint& p, double dv) {
  const CmlBias b = cml_bias(c, p);
  const double vcc = c.vcc_v, a = b.a;
  // Junction voltages at the threshold: both transistors of the switching pair at I_SS/2; the
  // upper pair's B-C around 0 (base and collector both mid-swing), its C-S at -(VCC - a/2); the
  // lower pair one V_BE below (B-C around -a/2, collector at VCC - V_BE), the upper "off"
  // transistor Q4 a below Q3.
  const double vbe = b.vbe_half;
  auto cap = [&](const Junction& j, double v0) { return octc_k(j, v0, dv) * j.cj0_f; };
  const double cpi = cap(b.je, vbe) + b.cbeo + b.gm * b.tf;
  const double cbcx_l = cap(b.bcx, -a / 2) + b.cbco, cbci_l = cap(b.bci, -a / 2);
  const double ccs_l = cap(b.cs, -(vcc - vbe));
  const double cbci_u = cap(b.bci, 0.0), cbcx_u = cap(b.bcx, 0.0) + b.cbco;
  const double ccs_u = cap(b.cs, -(vcc - a / 2));
  const double cje4 = cap(b.je, vbe - a) + b.cbeo;
  const double rc = b.rc_load, rs = c.r_src_ohm;
  OctcTerms t;
  // (1a)
  t.tau_pi = (b.re + b.rb) / (1.0 + b.gm * b.re + (b.re + b.rb) / b.rpi) * cpi;
  // R at the lower collector: r_cl + r_eu + (r_pi,u + r_bu + R_src)/(beta + 1)
  const double rx = b.rc + b.re + (b.rpi + b.rb + rs) / (b.beta + 1.0);
  t.tau_bcxl = rx * cbcx_l;                                                                 // (1b)
  t.tau_bcil = (rx + b.rb * (1.0 + b.gm * (rx + b.re) / (1.0 + b.gm * b.re))) * cbci_l;  // (1c)
  t.tau_csl = rx * ccs_l;                                                                   // (1d)
  t.tau_pi3 = cpi / (b.gm + 1.0 / b.rpi);                                                   // (2a)
  t.tau_bc3 = (rc + rs + b.rc + b.rb) * cbci_u;                                             // (2b)
  t.tau_bcx3 = (rc + rs + b.rc) * cbcx_u;                                                   // (2c)
  t.tau_bc5 = (2.0 * rc + b.rc + b.rb) * cbci_u;                                            // (2d)
  t.tau_bcx5 = (2.0 * rc + b.rc) * cbcx_u;                                                  // (2e)
  t.tau_cs3 = (rc + b.rc) * ccs_u;                                                          // (2f)
  t.tau_cs5 = (rc + b.rc) * ccs_u;                                                          // (2g)
  t.tau_je4 = (rs + b.rb + 2.0 * b.re) * cje4;                                              // (2h)
  t.tau_load = rc * p.cl_f;                                                                 // (2i)
  return t;
}

}  // namespace ebcml::fit
