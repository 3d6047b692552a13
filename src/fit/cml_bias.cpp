#include "fit/cml_bias.h"

namespace ebcml::fit {

CmlBias cml_bias(const CmlCell& c, const CmlPoint& p) {
  const auto& q = c.q;
  CmlBias b;
  b.vt = q.vt_v();
  b.gm = p.iss_a / (2.0 * q.nf * b.vt);
  b.beta = q.beta(p.iss_a / 2.0);
  b.rpi = b.beta / b.gm;
  b.rc_load = p.vswing_v / (2.0 * p.iss_a);
  b.a = p.vswing_v / 2.0;
  b.vbe_on = q.vbe_v(p.iss_a);
  b.vbe_half = q.vbe_v(p.iss_a / 2.0);
  b.re = q.re;
  b.rb = q.rb();
  b.rc = q.rc();
  b.je = {q.cje, q.pe, q.me, q.fc};
  b.bci = {q.cjc, q.pc, q.mc, q.fc};
  b.bcx = {q.cjep, q.pc, q.mc, q.fc};
  b.cs = {q.cjcp, q.ps, q.ms, q.fc};
  b.cbeo = q.cbeo;
  b.cbco = q.cbco;
  b.tf = q.tf;
  return b;
}

}  // namespace ebcml::fit
