#include "faults/fault_report.h"

#include <cmath>

#include <fmt/format.h>

namespace ebcml::faults {

double FaultRow::deviation() const {
  switch (quantity) {
    case Quantity::Delay:
    case Quantity::FitDelay: return std::abs(expected - measured) / std::abs(measured);
    case Quantity::Constraint:
    case Quantity::Direction: return std::abs(expected - measured);
  }
  return 0;
}

bool FaultRow::outside() const {
  // One comparison per quantity: each has its own terms and its tolerance its own source
  // (fault_run.cpp: kTolFactor x the measured repeatability; the fit's acceptance; none for a direction).
  const double d = deviation();
  // A deviation that cannot be measured (NaN: 0/0, a value missing on either side) is no pass: every
  // comparison with NaN is false, so `d > tolerance` alone would take it as inside.
  if (std::isnan(d)) return true;
  switch (quantity) {
    case Quantity::Delay: return d > tolerance;       // gate: faults.delay
    case Quantity::FitDelay: return d > tolerance;    // gate: faults.fit_delay
    case Quantity::Constraint: return d > tolerance;  // gate: faults.constraint
    case Quantity::Direction: return d > tolerance;   // gate: faults.direction
  }
  return true;
}

int FaultReport::caught() const {
  // A fault is caught by a value (MISSION.md): a deviation that could not be measured catches nothing,
  // though it fails a baseline row.
  int k = 0;
  for (auto& f : faults) k += f.outside() && !std::isnan(f.deviation());
  return k;
}

bool FaultReport::baseline_passes() const {
  for (auto& b : baseline)
    if (b.outside()) return false;  // gate: faults.baseline
  return !baseline.empty();
}

std::string quantity_name(Quantity q) {
  switch (q) {
    case Quantity::Delay: return "delay";
    case Quantity::Constraint: return "constraint";
    case Quantity::Direction: return "output direction";
    case Quantity::FitDelay: return "fit delay";
  }
  return "?";
}

std::string fault_table(const FaultReport& r) {
  auto fmt_value = [](Quantity q, double x) {
    switch (q) {
      case Quantity::Delay:
      case Quantity::FitDelay:
      case Quantity::Constraint: return fmt::format("{:.2f} ps", x * 1e12);
      case Quantity::Direction: return x > 0 ? std::string("rises") : x < 0 ? std::string("falls") : std::string("either");
    }
    return std::string("?");
  };
  auto fmt_tol = [](const FaultRow& row) {
    switch (row.quantity) {
      case Quantity::Delay:
      case Quantity::FitDelay: return fmt::format("{:.3g} % (dev {:.3g} %)", 100 * row.tolerance, 100 * row.deviation());
      case Quantity::Constraint:
        return fmt::format("{:.3g} ps (dev {:.3g} ps)", row.tolerance * 1e12, row.deviation() * 1e12);
      case Quantity::Direction: return std::string("same direction");
    }
    return std::string("?");
  };
  std::string rep;
  for (auto& at : r.rep_at)
    rep += fmt::format("{}[{}][{}] (constraints [{}][{}])", rep.empty() ? "" : " and ", at.transition, at.load,
                       at.constraint_clock, at.constraint_data);
  std::string s = fmt::format(
      "Planted faults at {}. Expected: what the model under test states (the library read back, or the fitted "
      "model); measured: ngspice on the circuit (half time step). Repeatability, measured by characterising the "
      "cells again with half the time step at grid positions {}: delays and transitions worst {:.3g} % over {} "
      "values, constraints worst {:.3g} ps over {} values (widest bisection bracket of the library {:.3g} ps). "
      "Tolerances = {}x: delays {:.3g} %, constraints {:.3g} ps. Every row is judged at [{}][{}] ([{}][{}] for "
      "constraints).\n\n",
      r.corner, rep, 100 * r.rep_delay_rel, r.rep_delay_n, r.rep_constraint_s * 1e12, r.rep_constraint_n,
      r.bracket_s * 1e12, kTolFactor, 100 * r.tol_delay_rel, r.tol_constraint_s * 1e12, r.check_at.transition,
      r.check_at.load, r.check_at.constraint_clock, r.check_at.constraint_data);
  s += "| fault | arc | quantity | expected | measured | tolerance | verdict |\n|---|---|---|---:|---:|---|---|\n";
  auto rows = [&](const std::vector<FaultRow>& v, bool planted) {
    for (auto& row : v)
      s += fmt::format("| {} | {} | {} | {} | {} | {} | {} |\n", row.fault, row.arc, quantity_name(row.quantity),
                       fmt_value(row.quantity, row.expected), fmt_value(row.quantity, row.measured), fmt_tol(row),
                       planted ? (row.outside() ? "CAUGHT" : "MISSED") : (row.outside() ? "FAIL" : "pass"));
  };
  rows(r.baseline, false);
  rows(r.faults, true);
  return s;
}

}  // namespace ebcml::faults
