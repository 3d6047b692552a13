#pragma once
// `ebcml predict CELL --iss I --vswing V --cl C`: the fitted delay model as a calculator
// (fit/delay_calculator.h) at one point, with its stated error bound; only inside the fitted ranges.
// Last line: RESULT cell= arc= corner= model= tau_ps= bound_pct=
#include <string>

#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct PredictOptions {
  std::string cell;
  std::string corner = defaults::kCorner;
  std::string arc;  // input pin or IN->OUT (fit::delay_arc); "" -> the cell's default arc
  double iss_a = 0, vswing_v = 0, cl_f = 0;
};

// The point's Vswing and CL against the fit's axes (fit::check_fitted_axes), before anything runs:
// one line naming the netlist and the range.
void check_predict_point(const PredictOptions& o);

// Fits the cell's arc at the corner (cached), evaluates the calculator at the point and prints it.
void predict(Context& ctx, const PredictOptions& o);

}  // namespace ebcml::study
