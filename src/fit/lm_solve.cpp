#include "fit/lm_solve.h"

#include <cmath>

namespace ebcml::fit {

LmResult lm_solve(const LmProblem& f, const Eigen::VectorXd& theta0, int max_iterations) {
  LmResult res;
  Eigen::VectorXd th = theta0, r, r_new;
  Eigen::MatrixXd J, J_new;
  f(th, r, J);
  double cost = r.squaredNorm(), lambda = 1e-3;
  for (int it = 0; it < max_iterations; ++it) {
    res.iterations = it + 1;
    Eigen::MatrixXd A = J.transpose() * J;
    Eigen::VectorXd g = J.transpose() * r;
    Eigen::VectorXd diag = A.diagonal().cwiseMax(1e-300);
    bool stepped = false;
    while (lambda < 1e12) {
      Eigen::MatrixXd Ad = A;
      Ad.diagonal() += lambda * diag;
      Eigen::VectorXd dx = Ad.ldlt().solve(-g);
      Eigen::VectorXd trial = th + dx;
      f(trial, r_new, J_new);
      double c = r_new.squaredNorm();
      if (std::isfinite(c) && c < cost) {
        bool small = cost - c <= 1e-12 * cost;
        th = trial;
        r = r_new;
        J = J_new;
        cost = c;
        lambda = std::max(lambda / 3, 1e-12);
        stepped = true;
        if (small) res.converged = true;
        break;
      }
      lambda *= 4;
    }
    if (!stepped) res.converged = true;  // no descent left at any damping: a (local) minimum
    if (res.converged) break;
  }
  res.theta = th;
  res.cost = cost;
  return res;
}

}  // namespace ebcml::fit
