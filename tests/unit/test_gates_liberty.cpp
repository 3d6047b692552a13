// Gates just past and just inside their limits (issue 20, tests/gates.md): the content checks of a
// written library, the constraint accuracy guard of a corner's library, the index grid limits, the
// magnitude of every number read, the corner temperature and supplies, and a register's capture
// window. Each JustPast value lies one resolution step past the bound (on every side the gate has)
// and must fail through the function the flow calls; each JustInside value lies at the bound or one
// step inside and must pass. Bounds come from defaults.h and the headers, never a copy of their value.
#include <cmath>
#include <functional>
#include <regex>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "char/corner_library.h"
#include "char/grid_check.h"
#include "defaults.h"
#include "design/capture_check.h"
#include "kit/corner.h"
#include "liberty/content_check.h"
#include "liberty/smooth_surface.h"
#include "liberty/writer.h"
#include "sample_library.h"
#include "test_support.h"
#include "util/error.h"
#include "util/number_check.h"
#include "util/text.h"

using namespace ebcml;
using test::error_of;

namespace {

constexpr double kPs = 1e-12;
constexpr double kStep = 0.01;  // the resolution step in each gate's unit: ps, fF, C, V
constexpr double kStep_s = kStep * kPs;

// ---- content checks (liberty/content_check.h) on a library the writer wrote ----

// The writer test library (RC-shaped tables, every check passes) with the header sentence the
// content check reads its constraint accuracy A from, A = defaults::kConstraintAccuracy_ps.
liberty::Library gate_library() {
  auto lib = test::sample_library();
  lib.header_comments.push_back(
      fmt::format("Constraint values are accurate to +-{:g} ps absolute.", defaults::kConstraintAccuracy_ps));
  return lib;
}

liberty::Cell& cell_of(liberty::Library& lib, const std::string& name) {
  for (auto& c : lib.cells)
    if (c.name == name) return c;
  throw std::runtime_error("test: no cell " + name);
}

liberty::Pin& pin_of(liberty::Cell& c, const std::string& name) {
  for (auto& p : c.pins)
    if (p.name == name) return p;
  throw std::runtime_error("test: no pin " + name + " in " + c.name);
}

liberty::TimingArc& arc_of(liberty::Pin& p, const std::string& related, const std::string& type) {
  for (auto& a : p.timing)
    if (a.related_pin == related && a.timing_type == type) return a;
  throw std::runtime_error("test: no arc " + related + " " + type + " on " + p.name);
}

// scl_buf's A->Z delay arc (5 x 5: index_1 input transition, index_2 load) and scl_dff's setup
// table (3 x 3: index_1 clock transition, index_2 data transition).
liberty::TimingArc& buf_arc(liberty::Library& lib) { return arc_of(pin_of(cell_of(lib, "scl_buf"), "Z"), "A", "combinational"); }
liberty::Table& setup_table(liberty::Library& lib) {
  return *arc_of(pin_of(cell_of(lib, "scl_dff"), "D"), "CK", "setup_rising").rise_constraint;
}

// The content check of lib written as <tag>.lib under a temp dir.
liberty::ContentReport content_of(const liberty::Library& lib, const std::string& tag) {
  const std::string path = test::fresh_dir("gates-" + tag) + "/" + tag + ".lib";
  liberty::write_library_file(lib, path);
  return liberty::check_content(path);
}

int count_of(const liberty::ContentReport& r, const std::string& kind) {
  auto n = r.count_by_kind();
  return n.count(kind) ? n.at(kind) : 0;
}

std::string first_error(const liberty::ContentReport& r) { return r.errors.empty() ? "" : r.errors.front().line; }

// A JustInside library passes the whole content check, not only the gate's kind.
#define EXPECT_CONTENT_OK(r) EXPECT_TRUE((r).ok()) << first_error(r)

}  // namespace

TEST(GateContent, IndexOrderJustPast) {
  // An equal index value: not strictly increasing.
  auto lib = gate_library();
  auto& t = *buf_arc(lib).cell_rise;
  t.index_1[2] = t.index_1[1];
  auto r = content_of(lib, "index-equal");
  const double equal_ps = t.index_1[1] / kPs;
  const std::string what = fmt::format("index_1 position 2: {:g} after {:g}, not strictly increasing", equal_ps, equal_ps);
  int named = 0;  // the table's index, and the template the writer made for that grid
  for (auto& e : r.errors) named += e.kind == "index_order" && e.line.find(what) != std::string::npos;
  EXPECT_GE(named, 1) << first_error(r);
  EXPECT_EQ(count_of(r, "index_order"), static_cast<int>(r.errors.size())) << first_error(r);
}

TEST(GateContent, IndexOrderJustInside) {
  auto lib = gate_library();
  auto& t = *buf_arc(lib).cell_rise;
  t.index_1[2] = t.index_1[1] + kStep_s;
  auto r = content_of(lib, "index-step");
  EXPECT_CONTENT_OK(r);
}

TEST(GateContent, LoadMonotonicJustPast) {
  // cell_rise[0][1] one step below cell_rise[0][0]: the delay drops as the load grows.
  auto lib = gate_library();
  auto& v = buf_arc(lib).cell_rise->values;
  v[0][1] = v[0][0] - kStep_s;
  auto r = content_of(lib, "load-drop");
  EXPECT_EQ(count_of(r, "load_monotonic"), 1) << first_error(r);
  EXPECT_EQ(count_of(r, "load_monotonic"), static_cast<int>(r.errors.size())) << first_error(r);
}

TEST(GateContent, LoadMonotonicJustInside) {
  auto lib = gate_library();
  auto& v = buf_arc(lib).cell_rise->values;
  v[0][1] = v[0][0];  // flat as the load grows: not falling
  auto r = content_of(lib, "load-flat");
  EXPECT_CONTENT_OK(r);
}

TEST(GateContent, SlewStepJustPast) {
  // Along input transition (column 0): up, then down by one step: a reversed step.
  auto lib = gate_library();
  auto& v = buf_arc(lib).cell_rise->values;
  v[2][0] = v[1][0] - kStep_s;
  auto r = content_of(lib, "slew-reversed");
  EXPECT_GE(count_of(r, "slew_step"), 1) << first_error(r);
  EXPECT_EQ(count_of(r, "slew_step"), static_cast<int>(r.errors.size())) << first_error(r);
}

TEST(GateContent, SlewStepJustInside) {
  // A flat step has no sign: up, flat, up is no reversal.
  auto lib = gate_library();
  auto& v = buf_arc(lib).cell_rise->values;
  v[2][0] = v[1][0];
  auto r = content_of(lib, "slew-flat");
  EXPECT_CONTENT_OK(r);
  EXPECT_EQ(r.slew_steps, 0);
}

TEST(GateContent, NegativeTransitionJustPast) {
  auto lib = gate_library();
  buf_arc(lib).rise_transition->values[0][0] = -kStep_s;
  auto r = content_of(lib, "tran-negative");
  EXPECT_EQ(count_of(r, "negative_transition"), 1) << first_error(r);
}

TEST(GateContent, NegativeTransitionJustInside) {
  auto lib = gate_library();
  buf_arc(lib).rise_transition->values[0][0] = 0;
  auto r = content_of(lib, "tran-zero");
  EXPECT_CONTENT_OK(r);
}

TEST(GateContent, NegativeDelayJustPast) {
  auto lib = gate_library();
  auto& a = buf_arc(lib);
  ASSERT_TRUE(a.negative_delay_reason.empty());
  a.cell_rise->values[0][0] = -kStep_s;
  auto r = content_of(lib, "delay-negative");
  EXPECT_EQ(count_of(r, "negative_delay"), 1) << first_error(r);
}

TEST(GateContent, NegativeDelayJustInside) {
  auto lib = gate_library();
  buf_arc(lib).cell_rise->values[0][0] = 0;
  auto r = content_of(lib, "delay-zero");
  EXPECT_CONTENT_OK(r);
}

namespace {

// The setup table with its centre point moved so that it lies `off_ps` off the table's quadratic
// least-squares surface: the fit is linear in the values and the table is a plane (residual 0), so a
// lift d leaves the residual d x (the residual of a unit lift on the same grid).
liberty::Library lifted_setup(double off_ps) {
  auto lib = gate_library();
  auto& t = setup_table(lib);
  liberty::Table unit{t.index_1, t.index_2, std::vector<std::vector<double>>(3, std::vector<double>(3, 0.0))};
  unit.values[1][1] = 1;
  const double per_unit = (*liberty::smooth_surface_residuals(unit))[1][1];
  t.values[1][1] += off_ps * kPs / per_unit;
  return lib;
}

}  // namespace

TEST(GateContent, ConstraintSmoothJustPast) {
  // |residual| <= A passes: A + step above the surface and A + step below it fail.
  for (double sign : {1.0, -1.0}) {
    auto r = content_of(lifted_setup(sign * (defaults::kConstraintAccuracy_ps + kStep)), "smooth-off");
    EXPECT_GE(count_of(r, "constraint_smooth"), 1) << sign;
    // The point named is the centre, off the surface by A + step as the check read it (to the
    // writer's 6 digits).
    static const std::regex centre(R"(setup_rising: rise_constraint\[1\]\[1\] \(.* is (\S+) off the table)");
    int named = 0;
    for (auto& e : r.errors) {
      std::smatch m;
      if (e.kind != "constraint_smooth" || !std::regex_search(e.line, m, centre)) continue;
      ++named;
      EXPECT_NEAR(std::stod(m[1]), sign * (defaults::kConstraintAccuracy_ps + kStep), kStep / 100) << e.line;
    }
    EXPECT_EQ(named, 1) << first_error(r);
  }
}

TEST(GateContent, ConstraintSmoothJustInside) {
  for (double sign : {1.0, -1.0}) {
    auto r = content_of(lifted_setup(sign * (defaults::kConstraintAccuracy_ps - kStep)), "smooth-on");
    EXPECT_CONTENT_OK(r) << sign;
  }
}

TEST(GateContent, ConstraintAccuracyJustPast) {
  // Constraint tables, and no stated accuracy to judge them against.
  auto lib = test::sample_library();
  auto r = content_of(lib, "accuracy-missing");
  EXPECT_EQ(count_of(r, "constraint_accuracy"), 1) << first_error(r);
}

TEST(GateContent, ConstraintAccuracyJustInside) {
  auto r = content_of(gate_library(), "accuracy-stated");
  EXPECT_CONTENT_OK(r);
}

TEST(GateContent, RemeasuredPointJustPast) {
  // A point one past the last index value, on each axis.
  auto base = gate_library();
  const size_t n1 = buf_arc(base).cell_rise->index_1.size(), n2 = buf_arc(base).cell_rise->index_2.size();
  for (auto pt : {liberty::TablePoint{"cell_rise", n1, 0}, liberty::TablePoint{"cell_rise", 0, n2}}) {
    auto lib = base;
    buf_arc(lib).remeasured = {pt};
    auto r = content_of(lib, "remeasured-past");
    EXPECT_EQ(count_of(r, "remeasured_record"), 1) << pt.i1 << " " << pt.i2 << ": " << first_error(r);
  }
}

TEST(GateContent, RemeasuredPointJustInside) {
  auto lib = gate_library();
  auto& a = buf_arc(lib);
  a.remeasured = {{"cell_rise", a.cell_rise->index_1.size() - 1, 0}, {"cell_rise", 0, a.cell_rise->index_2.size() - 1}};
  auto r = content_of(lib, "remeasured-last");
  EXPECT_CONTENT_OK(r);
}

TEST(GateContent, LimitsJustPast) {
  // No library default: one input without max_transition, one output without max_capacitance.
  auto lib = gate_library();
  lib.default_max_transition_s.reset();
  lib.default_max_capacitance_f.reset();
  auto in = lib, out = lib;
  pin_of(cell_of(in, "scl_buf"), "A").max_transition_s.reset();
  pin_of(cell_of(out, "scl_buf"), "Z").max_capacitance_f.reset();
  auto ri = content_of(in, "limits-no-tran"), ro = content_of(out, "limits-no-cap");
  EXPECT_EQ(count_of(ri, "limits"), 1) << first_error(ri);
  EXPECT_EQ(count_of(ro, "limits"), 1) << first_error(ro);
}

TEST(GateContent, LimitsJustInside) {
  // Every pin states its own limits and the library none; then the library's defaults alone.
  auto lib = gate_library();
  lib.default_max_transition_s.reset();
  lib.default_max_capacitance_f.reset();
  auto r = content_of(lib, "limits-pins");
  EXPECT_CONTENT_OK(r);
  auto defaults_only = gate_library();
  for (auto& c : defaults_only.cells)
    for (auto& p : c.pins) {
      p.max_transition_s.reset();
      p.max_capacitance_f.reset();
    }
  auto d = content_of(defaults_only, "limits-defaults");
  EXPECT_CONTENT_OK(d);
}

TEST(GateContent, ClockPinJustPast) {
  auto lib = gate_library();
  pin_of(cell_of(lib, "scl_dff"), "CK").clock = false;
  auto r = content_of(lib, "clock-missing");
  EXPECT_EQ(count_of(r, "clock_pin"), 1) << first_error(r);
}

TEST(GateContent, ClockPinJustInside) {
  auto lib = gate_library();
  ASSERT_TRUE(pin_of(cell_of(lib, "scl_dff"), "CK").clock);
  auto r = content_of(lib, "clock-stated");
  EXPECT_CONTENT_OK(r);
}

TEST(GateContent, ExpressionJustPast) {
  // One parenthesis short of a Liberty boolean expression.
  auto lib = gate_library();
  auto& z = pin_of(cell_of(lib, "scl_and2"), "Z");
  ASSERT_EQ(z.function, "(A&B)");
  z.function = "(A&B";
  auto r = content_of(lib, "expression-open");
  EXPECT_EQ(count_of(r, "expression"), 1) << first_error(r);
}

TEST(GateContent, ExpressionJustInside) {
  auto lib = gate_library();
  pin_of(cell_of(lib, "scl_and2"), "Z").function = "A&B";
  auto r = content_of(lib, "expression-bare");
  EXPECT_CONTENT_OK(r);
}

// ---- the constraint accuracy guard of a corner's library (char/corner_library.cpp) ----

namespace {

// A corner run with constraints whose widest final bracket is the requested resolution and whose
// step check moved the values by `step_delta_s`; one (writer test) cell, so that the library is built.
liberty::Library library_with_step_delta(double step_delta_s) {
  static cells::Cell buf = [] {
    cells::Cell c;
    c.name = "scl_buf";
    return c;
  }();
  chr::CornerRun r;
  r.corner = test::tt_corner();
  r.opt.constraints = true;
  r.resolution_measured_s = defaults::kResolution_ps * kPs;
  r.steps = {{"scl_dlatch_r", 0.5, 0.25, step_delta_s, 8}};
  chr::CellRun cr;
  cr.cell = &buf;
  auto sample = test::sample_library();
  cr.result.cell = cell_of(sample, "scl_buf");
  r.cells = {cr};
  return chr::corner_library(r);
}

}  // namespace

TEST(GateChar, ConstraintAccuracyJustPast) {
  // Bracket + step change one step above the stated accuracy: no library states it.
  const double delta_s = chr::kConstraintAbsBound_s - defaults::kResolution_ps * kPs + kStep_s;
  const std::string e = error_of([&] { library_with_step_delta(delta_s); });
  EXPECT_EQ(e.rfind("E2217 ", 0), 0u) << e;
}

TEST(GateChar, ConstraintAccuracyJustInside) {
  const double delta_s = chr::kConstraintAbsBound_s - defaults::kResolution_ps * kPs - kStep_s;
  EXPECT_EQ(error_of([&] { EXPECT_EQ(library_with_step_delta(delta_s).cells.size(), 1u); }), "");
}

// ---- index grids (char/grid_check.cpp), as `ebcml liberty` checks its options ----

namespace {
std::string transitions_error(const std::vector<double>& ps) {
  return error_of([&] { chr::check_index(ps, "--transitions-ps", false, defaults::kTime_ps); });
}
std::string loads_error(const std::vector<double>& ff) {
  return error_of([&] { chr::check_index(ff, "--loads-ff", true, defaults::kCap_fF); });
}
std::vector<double> grid_of(int n) {
  std::vector<double> v;
  for (int i = 1; i <= n; ++i) v.push_back(10.0 * i);
  return v;
}
}  // namespace

TEST(GateGrid, MaxIndexValuesJustPast) {
  const std::string e = transitions_error(grid_of(defaults::kMaxIndexValues + 1));
  EXPECT_EQ(e.rfind("E2221 ", 0), 0u) << e;
}

TEST(GateGrid, MaxIndexValuesJustInside) { EXPECT_EQ(transitions_error(grid_of(defaults::kMaxIndexValues)), ""); }

TEST(GateGrid, StrictlyIncreasingJustPast) {
  // An equal value, in a transition index and in a load index.
  for (const std::string& e : {transitions_error({5, 10, 10}), loads_error({0, 10, 10})})
    EXPECT_EQ(e.rfind("E2222 ", 0), 0u) << e;
}

TEST(GateGrid, StrictlyIncreasingJustInside) {
  EXPECT_EQ(transitions_error({5, 10, 10 + kStep}), "");
  EXPECT_EQ(loads_error({0, 10, 10 + kStep}), "");
}

TEST(GateGrid, PositiveJustPast) {
  const std::string e = transitions_error({0, 10});
  EXPECT_EQ(e.rfind("E2219 ", 0), 0u) << e;
}

TEST(GateGrid, PositiveJustInside) { EXPECT_EQ(transitions_error({kStep, 10}), ""); }

TEST(GateGrid, NonNegativeJustPast) {
  const std::string e = loads_error({-kStep, 10});
  EXPECT_EQ(e.rfind("E2219 ", 0), 0u) << e;
}

TEST(GateGrid, NonNegativeJustInside) { EXPECT_EQ(loads_error({0, 10}), ""); }

// ---- the magnitude of every number given (util/number_check.cpp) ----

namespace {
const std::vector<defaults::Magnitude> kMagnitudes = {
    defaults::kTime_ps,    defaults::kTime_s,       defaults::kCap_fF,       defaults::kCap_F,
    defaults::kVoltage_V,  defaults::kVoltage_mV,   defaults::kCurrent_A,    defaults::kResistance_ohm,
    defaults::kTemperature_C, defaults::kRatio,     defaults::kDeckValue,    defaults::kLibertyValue};
// The step: one part in 1e9 of the bound, far above a double's resolution and below any digit a
// user writes.
constexpr double kMagnitudeStep = 1e-9;

std::string magnitude_error(double v, const defaults::Magnitude& m) {
  return error_of([&] { check_number(v, fmt::format("{:.17g}", v), m, "gate test"); });
}
}  // namespace

TEST(GateNumber, MagnitudeJustPast) {
  for (auto& m : kMagnitudes)
    for (double sign : {1.0, -1.0}) {
      const std::string e = magnitude_error(sign * m.max_abs * (1 + kMagnitudeStep), m);
      EXPECT_EQ(e.rfind("E0413 gate test: ", 0), 0u) << m.unit << " " << sign << ": " << e;
    }
}

TEST(GateNumber, MagnitudeJustInside) {
  for (auto& m : kMagnitudes)
    for (double sign : {1.0, -1.0}) EXPECT_EQ(magnitude_error(sign * m.max_abs, m), "") << m.unit << " " << sign;
}

// ---- corners.yaml (kit/corner.cpp) ----

namespace {
// load_corners on a corners file whose one corner has these values; its error, "" when it loads.
std::string corner_error(double temp_c, double vdd_v = 1.2, double vcc_v = 2.5) {
  const std::string path = test::fresh_dir("gates-corner") + "/corners.yaml";
  write_file_atomic(path, fmt::format("corners:\n  tt_x: {{mos: mos_tt, hbt: hbt_typ, res: res_typ, temp_c: {:.2f}, "
                                      "vdd: {:.2f}, vcc: {:.2f}}}\n",
                                      temp_c, vdd_v, vcc_v));
  return error_of([&] { EXPECT_EQ(kit::load_corners(path).size(), 1u); });
}
}  // namespace

TEST(GateCorner, TemperatureJustPast) {
  for (double t : {kit::kTempMinC - kStep, kit::kTempMaxC + kStep}) {
    const std::string e = corner_error(t);
    EXPECT_EQ(e.rfind("E0603 ", 0), 0u) << t << ": " << e;
    EXPECT_NE(e.find(fmt::format("temperature {:.2f} C outside", t)), std::string::npos) << e;
  }
}

TEST(GateCorner, TemperatureJustInside) {
  for (double t : {kit::kTempMinC, kit::kTempMaxC}) EXPECT_EQ(corner_error(t), "") << t;
}

TEST(GateCorner, SupplyJustPast) {
  // A supply of 0 V, on each of VDD and VCC.
  for (const std::string& e : {corner_error(25, 0, 2.5), corner_error(25, 1.2, 0)})
    EXPECT_EQ(e.rfind("E0604 ", 0), 0u) << e;
}

TEST(GateCorner, SupplyJustInside) { EXPECT_EQ(corner_error(25, kStep, kStep), ""); }

// ---- a register's capture window (design/capture_check.cpp) ----

namespace {
// check_capture on one rising CK->Q of `factor` x its reference.
bool captured(double factor) {
  const double ref_s = 180e-12;
  auto ref = design::c2q_reference({{"u7", 1, ref_s, true}});
  auto c = design::check_capture({{"u7", 2, factor * ref_s, true}}, ref, design::kCapturePushout);
  EXPECT_EQ(c.checked, 1);
  return c.pass;
}
constexpr double kPushoutStep = 1e-4;  // 0.01 % of the reference
}  // namespace

TEST(GateDesign, CaptureWindowJustPast) { EXPECT_FALSE(captured(1 + design::kCapturePushout + kPushoutStep)); }

TEST(GateDesign, CaptureWindowJustInside) { EXPECT_TRUE(captured(1 + design::kCapturePushout - kPushoutStep)); }
