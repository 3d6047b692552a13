// The independent check's tolerances (tests/gates.md, xcheck.*): for each entry type and each part of
// its tolerance, a library value one step (0.1 % of the tolerance) beyond it on either side of the
// check's value is a mismatch and one step inside is not. The check's value is chosen so that the
// part under test is the larger one (a large value for the relative part, a small one for the
// absolute part). The tolerances are read from xcheck/tolerance.h, whose table src/defaults.h fills.
#include <cmath>

#include <gtest/gtest.h>

#include "xcheck/tolerance.h"

using namespace ebcml;

namespace {

constexpr double kToleranceStep = 1e-3;  // of the tolerance

enum class Part { rel, abs };

// A check value at which `part` of t's tolerance is the larger, and that part's width there.
std::pair<double, double> governed(const xcheck::Tolerance& t, Part part) {
  if (part == Part::rel) {
    const double c = t.abs > 0 ? 100 * t.abs / t.rel : 100 * t.unit_si;
    return {c, t.rel * c};
  }
  const double c = t.rel > 0 ? 0.1 * t.abs / t.rel : 10 * t.abs;
  return {c, t.abs};
}

void expect_gate(const std::string& type, Part part, bool past) {
  const auto& t = xcheck::tolerance(type);
  ASSERT_GT(part == Part::rel ? t.rel : t.abs, 0) << type << " has no such part";
  auto [check, width] = governed(t, part);
  const double off = width * (past ? 1 + kToleranceStep : 1 - kToleranceStep);
  for (double side : {+1.0, -1.0})
    EXPECT_EQ(xcheck::mismatch(t, check + side * off, check), past)
        << type << (part == Part::rel ? " relative" : " absolute") << (side > 0 ? " above" : " below") << ": library "
        << check + side * off << " check " << check;
}

}  // namespace

#define GATE_XCHECK(Name, type, part)                                        \
  TEST(GateXcheck, Name##JustPast) { expect_gate(type, Part::part, true); }  \
  TEST(GateXcheck, Name##JustInside) { expect_gate(type, Part::part, false); }

GATE_XCHECK(DelayPct, "delay", rel)
GATE_XCHECK(DelayPs, "delay", abs)
GATE_XCHECK(ClockToQPct, "clock_to_q", rel)
GATE_XCHECK(ClockToQPs, "clock_to_q", abs)
GATE_XCHECK(TransitionPct, "transition", rel)
GATE_XCHECK(TransitionPs, "transition", abs)
GATE_XCHECK(SetupPs, "setup", abs)
GATE_XCHECK(HoldPs, "hold", abs)
GATE_XCHECK(MinPulseWidthPct, "min_pulse_width", rel)
GATE_XCHECK(MinPulseWidthPs, "min_pulse_width", abs)
GATE_XCHECK(InternalPowerPct, "internal_power", rel)
GATE_XCHECK(InternalPowerFj, "internal_power", abs)
GATE_XCHECK(LeakagePowerPct, "leakage_power", rel)
GATE_XCHECK(CellLeakagePowerPct, "cell_leakage_power", rel)
GATE_XCHECK(CapacitancePct, "capacitance", rel)
GATE_XCHECK(MaxTransitionPct, "max_transition", rel)
GATE_XCHECK(MaxCapacitancePct, "max_capacitance", rel)
GATE_XCHECK(BiasPct, "bias", rel)

// timing_sense is a count: the run's sense (+1, -1, 0 for non_unate) equal to the library's or not.
TEST(GateXcheck, TimingSenseJustPast) {
  const auto& t = xcheck::tolerance("timing_sense");
  for (double lib : {-1.0, 0.0, 1.0})
    for (double off : {+1.0, -1.0}) EXPECT_TRUE(xcheck::mismatch(t, lib, lib + off)) << lib << " vs " << lib + off;
}
TEST(GateXcheck, TimingSenseJustInside) {
  const auto& t = xcheck::tolerance("timing_sense");
  for (double lib : {-1.0, 0.0, 1.0}) EXPECT_FALSE(xcheck::mismatch(t, lib, lib)) << lib;
}

// A check without a value (NaN: a state that showed no edge) is a mismatch whatever the library says.
TEST(XcheckTolerance, NoValueIsAMismatch) {
  for (auto& t : xcheck::tolerances()) EXPECT_TRUE(xcheck::mismatch(t, 1.0, std::nan(""))) << t.type;
}
