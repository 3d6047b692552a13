#pragma once
// The committed report of a CML latch fit (reports/fit/cml_latch_*.md): the npn13G2 parameters the
// models use (with their names on the kit's card), the grid, every model's training and unseen
// errors per arc, the accurate model's coefficients, the OCTC peer's K of eq. (4) per junction,
// and error histograms.
#include <string>

#include "fit/cml_latch_fit.h"

namespace ebcml::fit {

std::string cml_fit_report_markdown(const CmlFitResult& r);
// Writes <dir>/<cell>.md; returns the path.
std::string write_cml_fit_report(const CmlFitResult& r, const std::string& dir);
// Every point of both arcs: arc, Iss, Vswing, CL, load width, tau, training flag, each model's error.
void write_cml_fit_csv(const CmlFitResult& r, const std::string& path);

}  // namespace ebcml::fit
