// The delay-model algebra of book §7.2: a least-squares fit recovers coefficients that generated
// exact eq. (7.2)/(7.42) delays, and the derived biases satisfy the book's own definitions.
#include <cmath>

#include <gtest/gtest.h>

#include "fit/scl_delay.h"
#include "fit/two_pole.h"
#include "util/error.h"

using namespace ebcml::fit;

namespace {

std::vector<DelaySample> delay_grid(const Coeffs& c, bool buffered) {
  std::vector<DelaySample> s;
  for (double v : {0.5, 0.6, 0.7})
    for (double i : {5e-6, 12e-6, 30e-6, 80e-6, 200e-6})
      for (double cl : {0.0, 5e-15, 15e-15, 40e-15}) {
        DelaySample d{i, v, cl, 0, 0};
        // eq. (7.2); eq. (7.42) with the CL term d CL/Iss
        double t = 0.35 * v * (c.a / (v * v) + c.b * v / (i * i) + c.c / i);
        t += buffered ? c.d * cl / i : 0.35 * v * cl / i;
        d.tau_s = t;
        s.push_back(d);
      }
  return s;
}

}  // namespace

TEST(SclDelay, FitRecoversTheBookCoefficients) {
  Coeffs truth{40e-12, 0.04e-18, 1.5e-15, 0, 0};
  auto m = fit_delay(Form{}, delay_grid(truth, false));
  const Coeffs& c = m.coeffs_for(0.6);
  EXPECT_NEAR(c.a / truth.a, 1, 1e-9);
  EXPECT_NEAR(c.b / truth.b, 1, 1e-9);
  EXPECT_NEAR(c.c / truth.c, 1, 1e-9);
  for (auto& s : delay_grid(truth, false)) EXPECT_NEAR(error_pct(m, s), 0, 1e-7);
}

TEST(SclDelay, BufferedFormRecoversTheFreeLoadCoefficient) {
  // Column scales differ by ~1e10 here: without normalised columns the d column is lost.
  Coeffs truth{40e-12, 0.04e-18, 1.5e-15, 0.06, 0};
  Form f;
  f.buffered = true;
  auto c = fit_delay(f, delay_grid(truth, true)).coeffs_for(0.6);
  EXPECT_NEAR(c.d / truth.d, 1, 1e-8);
  EXPECT_NEAR(c.a / truth.a, 1, 1e-8);
}

TEST(SclDelay, PerSwingFitsEachSwingOnItsOwn) {
  auto s = delay_grid({40e-12, 0.04e-18, 1.5e-15, 0, 0}, false);
  for (auto& d : s)  // a different a at 0.7 V only
    if (d.vswing_v == 0.7) d.tau_s += 0.35 * 10e-12 / 0.7;
  Form f;
  f.per_swing = true;
  auto m = fit_delay(f, s);
  EXPECT_NEAR(m.coeffs_for(0.6).a, 40e-12, 1e-20);
  EXPECT_NEAR(m.coeffs_for(0.7).a, 50e-12, 1e-20);
  EXPECT_THROW(m.coeffs_for(0.65), ebcml::Error);
}

// Between fitted swings the per-swing model is continuous: at 0.65 V it lies on the straight line
// between the 0.6 V and 0.7 V sets' delays (each evaluated at 0.65 V), a quarter of the way at
// 0.625 V; outside 0.5..0.7 V it refuses with the range in the message.
TEST(SclDelay, PerSwingIsContinuousInSwingAndRefusesOutsideTheFittedSwings) {
  Form f;
  f.per_swing = true;
  DelayModel m;
  m.form = f;
  m.by_swing[0.5] = {30e-12, 0.03e-18, 1e-15, 0, 0};
  m.by_swing[0.6] = {40e-12, 0.04e-18, 1.5e-15, 0, 0};
  m.by_swing[0.7] = {50e-12, 0.05e-18, 2e-15, 0, 0};
  auto with = [&](const Coeffs& c, double v) {
    DelayModel one;
    one.by_swing[0] = c;
    return one.tau({30e-6, v, 20e-15, 0, 0});
  };
  const double at = [&] { return m.tau({30e-6, 0.625, 20e-15, 0, 0}); }();
  EXPECT_NEAR(at / (0.75 * with(m.by_swing[0.6], 0.625) + 0.25 * with(m.by_swing[0.7], 0.625)), 1, 1e-12);
  EXPECT_DOUBLE_EQ(m.tau({30e-6, 0.6, 20e-15, 0, 0}), with(m.by_swing[0.6], 0.6));
  // Continuous across a fitted swing: the limits from both sides meet.
  const double below = m.tau({30e-6, 0.6 - 1e-7, 20e-15, 0, 0}), above = m.tau({30e-6, 0.6 + 1e-7, 20e-15, 0, 0});
  EXPECT_NEAR(below / above, 1, 1e-5);
  try {
    m.tau({30e-6, 0.75, 20e-15, 0, 0});
    FAIL() << "no error outside the fitted swings";
  } catch (const ebcml::Error& e) {
    EXPECT_NE(std::string(e.what()).find("0.5..0.7 V"), std::string::npos) << e.what();
  }
}

TEST(SclDelay, DerivedBiasesMeetTheirDefinitions) {
  Coeffs c{40e-12, 0.04e-18, 1.5e-15, 0, 0};
  const double v = 0.6, cl = 10e-15;
  DelayModel m;
  m.by_swing[0] = c;
  auto tau = [&](double i) { return m.tau({i, v, cl, 0, 0}); };
  // eq. (7.7) inverts eq. (7.2).
  double target = 3 * tau_min_s(c, v);
  EXPECT_NEAR(tau(iss_for_delay_a(c, v, cl, target)) / target, 1, 1e-9);
  EXPECT_TRUE(std::isnan(iss_for_delay_a(c, v, cl, 0.9 * tau_min_s(c, v))));  // below tau_min: no bias
  // eq. (7.10): the delay there is twice tau_min (eq. 7.9).
  EXPECT_NEAR(tau(iss_opt_delay_a(c, v, cl)) / (2 * tau_min_s(c, v)), 1, 1e-9);
  // eq. (7.5) minimises the power-delay product Iss * tau (eq. 7.4), independent of CL.
  double i0 = iss_opt_pdp_a(c, v);
  for (double k : {0.9, 1.1}) EXPECT_GT(k * i0 * tau(k * i0), i0 * tau(i0));
}

TEST(SclDelay, TwoPoleClosedFormFollowsTheExactStepResponse) {
  // Limits: one pole alone is 0.69 tau; equal poles 1.678 tau (the sum 0.69 * 2 tau is 17 % short).
  EXPECT_NEAR(two_pole_t50_exact_s(1e-10, 0) / (std::log(2.0) * 1e-10), 1, 1e-9);
  EXPECT_NEAR(two_pole_t50_exact_s(1e-10, 1e-10) / 1.678347e-10, 1, 1e-5);
  for (double r : {1e-3, 0.02, 0.1, 0.25, 0.5, 0.75, 0.9, 0.99, 1.0}) {
    double exact = two_pole_t50_exact_s(1e-10, r * 1e-10);
    EXPECT_NEAR(two_pole_t50_s(1e-10, r * 1e-10) / exact, 1, 1e-3) << "r = " << r;
    EXPECT_DOUBLE_EQ(two_pole_t50_s(1e-10, r * 1e-10), two_pole_t50_s(r * 1e-10, 1e-10));  // symmetric
    // The book's sum 0.69 (tau1 + tau2) (eq. 6.7) is short whenever the second pole counts.
    EXPECT_GT(exact, std::log(2.0) * (1 + r) * 1e-10);
  }
  // The gradient matches finite differences.
  for (double r : {0.1, 0.6}) {
    double g1 = 0, g2 = 0, t1 = 1e-10, t2 = r * 1e-10, h = 1e-16;
    two_pole_t50_grad(t1, t2, g1, g2);
    EXPECT_NEAR(g1, (two_pole_t50_s(t1 + h, t2) - two_pole_t50_s(t1 - h, t2)) / (2 * h), 1e-4);
    EXPECT_NEAR(g2, (two_pole_t50_s(t1, t2 + h) - two_pole_t50_s(t1, t2 - h)) / (2 * h), 1e-4);
  }
}

TEST(SclDelay, TwoPoleFormRecoversFollowerCoefficientsTheLinearFormCannot) {
  // Delays made by the two-pole combination of eq. (7.2) at CL = 0 and (CL + Cgs)/g_m,buf: the
  // nonlinear fit recovers all five coefficients; the linear eq. (7.42) leaves an error that no
  // choice of d removes (the CL slope falls from 1/g_m to 0.69/g_m as tau2 passes tau1).
  Coeffs truth{40e-12, 0.04e-18, 1.5e-15, 0.06, 0, 0.5e-15};
  Form f;
  f.buffered = f.two_pole = true;
  DelayModel gen;
  gen.form = f;
  gen.by_swing[0] = truth;
  auto s = delay_grid(truth, true);
  for (auto& d : s) d.tau_s = gen.tau(d);
  auto m = fit_delay(f, s);
  const Coeffs& c = m.coeffs_for(0.6);
  EXPECT_EQ(m.form.name(), "eq7.42-2pole");
  for (auto [got, want] : {std::pair{c.a, truth.a}, {c.b, truth.b}, {c.c, truth.c}, {c.d, truth.d}, {c.e, truth.e}})
    EXPECT_NEAR(got / want, 1, 1e-5);
  for (auto& d : s) EXPECT_NEAR(error_pct(m, d), 0, 1e-4);
  Form lin;
  lin.buffered = true;
  auto ml = fit_delay(lin, s);
  double worst = 0;
  for (auto& d : s) worst = std::max(worst, std::abs(error_pct(ml, d)));
  EXPECT_GT(worst, 2.0);
}

TEST(SclDelay, TwoPoleWnScalesTheFollowersOwnLoadWithItsWidth) {
  // -wn: the follower (W_sf = W_n) loads itself with e W_n. Delays made so, with W_n ~ Iss as region
  // M sizes it: the fit recovers e per metre, and the same data read with a fixed e (the scl_buf_sf_p
  // case before: 6.29 % unseen M, 4.36 % with e W_n) cannot be fitted exactly.
  Coeffs truth{0, 0.04e-18, 1.5e-15, 0.06, 3e-9, 1.2e-9};  // k 3 fF/um, e 1.2 fF/um
  Form f;
  f.buffered = f.two_pole = f.wn = true;
  DelayModel gen;
  gen.form = f;
  gen.by_swing[0] = truth;
  auto s = delay_grid({40e-12, 0.04e-18, 1.5e-15, 0.06, 0, 0}, true);
  for (auto& d : s) {
    d.cl_f *= 3;  // loads up to 120 fF, where the follower's pole passes the gate's
    d.w_n_m = d.iss_a / (d.vswing_v * d.vswing_v) * 0.05;  // ~ eq. 7.23b
    d.tau_s = gen.tau(d);
  }
  auto m = fit_delay(f, s);
  EXPECT_NEAR(m.coeffs_for(0.6).e / truth.e, 1, 1e-4);
  for (auto& d : s) EXPECT_NEAR(error_pct(m, d), 0, 1e-3);
  Form fixed = f;
  fixed.wn = false;
  auto mf = fit_delay(fixed, s);
  double worst = 0;
  for (auto& d : s) worst = std::max(worst, std::abs(error_pct(mf, d)));
  EXPECT_GT(worst, 1.0);
}

TEST(SclDelay, TwoPoleNeedsTheBufferedForm) {
  Form f;
  f.two_pole = true;
  EXPECT_THROW(fit_delay(f, delay_grid({40e-12, 0.04e-18, 1.5e-15, 0, 0}, false)), ebcml::Error);
}
