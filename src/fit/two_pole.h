#pragma once
// 50 % delay of a cascade of two real poles (time constants tau1_s, tau2_s) driven by a step.
// The book adds the stage delays, 0.69 (tau1 + tau2) (eq. 6.7, 6.8: it assumes the follower's
// second pole is at least ten times away, §6.3); when both are comparable the 50 % point lies
// between 0.69 max + min (one pole dominant) and 1.68 tau (equal poles, 0.69 * 2 = 1.39 would be
// 17 % short). Closed form: max * (ln 2 + r + r^2 P(r)), r = min/max, P a cubic fitted to the
// exact solution (within 0.1 % of it for every r; the unit test checks against the exact root).
namespace ebcml::fit {

// The closed form, and its partial derivatives (for the nonlinear fit).
double two_pole_t50_s(double tau1_s, double tau2_s);
void two_pole_t50_grad(double tau1_s, double tau2_s, double& d_tau1, double& d_tau2);

// The exact 50 % point of 1 - (tau2 e^(-t/tau2) - tau1 e^(-t/tau1)) / (tau2 - tau1), by bisection.
double two_pole_t50_exact_s(double tau1_s, double tau2_s);

}  // namespace ebcml::fit
