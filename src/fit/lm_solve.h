#pragma once
// Levenberg-Marquardt least squares for the small nonlinear delay forms: minimise |r(theta)|^2
// from a starting point, with the caller's residuals and Jacobian. Damping by diag(J^T J)
// (Marquardt), so the result does not depend on the parameters' units.
#include <functional>

#include <Eigen/Dense>

namespace ebcml::fit {

struct LmResult {
  Eigen::VectorXd theta;
  double cost = 0;  // |r|^2 at theta
  int iterations = 0;
  bool converged = false;
};

// residuals(theta, r, J) fills r (n) and J (n x m).
using LmProblem = std::function<void(const Eigen::VectorXd&, Eigen::VectorXd&, Eigen::MatrixXd&)>;

LmResult lm_solve(const LmProblem& residuals, const Eigen::VectorXd& theta0, int max_iterations = 500);

}  // namespace ebcml::fit
