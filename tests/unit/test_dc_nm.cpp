// DC noise-margin sweeps in ngspice (decks/dc_transfer.sp through nm::measure_dc_nm): on the
// book's ideal current switch the slope -1 points land where the closed form says; on the npn13G2
// and SCL cells of tests/cases the levels are physical; bad cells are errors naming the netlist.
#include <gtest/gtest.h>

#include <cmath>

#include "cache/cache.h"
#include "nm/dc_nm.h"
#include "nm/noise_margin.h"
#include "test_support.h"
#include "util/error.h"

using namespace ebcml;
using test::corner;

namespace {

spice::Engine& dc_engine() {
  static spice::Engine e(kit::find_kit(), cache::Cache(test::fresh_dir("dcnm-cache")),
                         spice::RunOptions{test::fresh_dir("dcnm-work")});
  return e;
}

nm::DcNmSpec ideal_spec(const std::string& params = "") {
  auto s = nm::default_dc_spec(nm::Device::bipolar);
  s.cell = nm::buffer_cell("ideal", test::case_path("ideal_cml_buf.sp"), "ideal_cml_buf", "VCC", 2.5, "VBB", 1.25);
  s.bias_port = "VBB";
  s.params = params;
  return s;
}

nm::DcNmSpec cml_spec() {
  auto s = nm::default_dc_spec(nm::Device::bipolar);
  s.cell = nm::buffer_cell("cml_inv_nm", test::case_path("cml_buf_nm.sp"), "cml_buf_nm", "VCC", 2.5, "VBB", 1.2, "!A");
  s.bias_port = "VBB";
  return s;
}

nm::DcNmSpec scl_spec() {
  auto s = nm::default_dc_spec(nm::Device::mos);
  s.cell = nm::buffer_cell("scl_inv_nm", test::case_path("scl_buf_nm.sp"), "scl_buf_nm", "VDD", 1.2, "VBN", 0.6, "!A");
  s.bias_port = "VBN";
  return s;
}

}  // namespace

TEST(DcNoiseMargin, IdealSwitchMatchesTheClosedFormInBothModes) {
  // ideal_cml_buf: R_C = 250 ohm, I_SS = 1 mA, V_T = 25 mV -> V_SWING 0.5 V differential (A_V = 5),
  // 0.25 V single-ended (A_V = 2.5).
  for (auto mode : {nm::DcMode::differential, nm::DcMode::single_ended}) {
    auto r = nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_25C"), ideal_spec(), mode);
    const double vs = mode == nm::DcMode::differential ? 0.5 : 0.25;
    EXPECT_NEAR(r.vbias_v, 1.25, 1e-3);
    EXPECT_NEAR(r.iss_a, 1e-3, 1e-6);
    EXPECT_NEAR(r.vswing_v, vs, 1e-4) << nm::to_string(mode);
    EXPECT_NEAR(r.av, vs / (4 * 0.025), 0.01 * vs / 0.1) << nm::to_string(mode);
    // The curve is symmetric: both margins equal the closed-form solution of the same curve. The
    // sweep step is 0.5 mV and the slope a finite difference on it: 0.3 mV covers both.
    const double nm = nm::nm_bipolar_ideal_curve_v(r.vswing_v, 0.025);
    EXPECT_NEAR(r.nm_h_v, nm, 0.3e-3) << nm::to_string(mode);
    EXPECT_NEAR(r.nm_l_v, nm, 0.3e-3) << nm::to_string(mode);
    EXPECT_NEAR(r.vmid_v, 2.5 - 0.125, 1e-4);  // mid-swing of one output
  }
}

TEST(DcNoiseMargin, GainBelowOneIsAnErrorNamingTheDeck) {
  // R_C = 80 ohm: single-ended gain 0.08/0.1 = 0.8, the curve never reaches slope -1.
  try {
    nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_25C"), ideal_spec("rc=80"), nm::DcMode::single_ended);
    FAIL() << "no error";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("dc_transfer"), std::string::npos) << m;
    EXPECT_NE(m.find("measurement failed"), std::string::npos) << m;
    EXPECT_NE(m.find("measure  vil  when"), std::string::npos) << "the slope search fails, nothing before it: " << m;
  }
}

TEST(DcNoiseMargin, Npn13G2InverterAtTt) {
  auto d = nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_25C"), cml_spec(), nm::DcMode::differential);
  auto s = nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_25C"), cml_spec(), nm::DcMode::single_ended);
  for (auto* r : {&d, &s}) {
    EXPECT_NEAR(r->iss_a, 1e-3, 5e-6);           // the bias search hits the wanted I_SS
    EXPECT_NEAR(r->nm_h_v, r->nm_l_v, 2.5e-3);   // a symmetric pair: equal margins
    EXPECT_GT(r->nm_v, 0.0);
    EXPECT_LT(r->nm_v, r->vswing_v / 2);         // never more than half the swing
    EXPECT_LT(r->av, r->vswing_v / (4 * nm::thermal_voltage_v(25.0)));  // re, rb only lower the gain (eq. 2.10)
  }
  // One load, one current: the differential swing is twice the single-ended one (eq. 2.9, 2.19),
  // and so is the gain (eq. 2.10 vs 2.22).
  EXPECT_NEAR(d.vswing_v / s.vswing_v, 2.0, 0.01);
  EXPECT_NEAR(d.av / s.av, 2.0, 0.1);
  // Single-ended output level: V_REF = VCC - R_C·I_SS/2 (eq. 2.20).
  EXPECT_NEAR(s.vmid_v, 2.5 - s.vswing_v / 2, 1e-3);
  EXPECT_TRUE(nm::nm_formula_v(d).has_value());
}

TEST(DcNoiseMargin, SclInverterMosPathAtTt) {
  auto d = nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_25C"), scl_spec(), nm::DcMode::differential);
  EXPECT_NEAR(d.iss_a, 0.25e-3, 2e-6);
  EXPECT_GT(d.av, 1.0);
  EXPECT_NEAR(d.nm_h_v, d.nm_l_v, 1e-3);
  EXPECT_GT(d.nm_v, 0.0);
  // eq. (2.47) at the measured swing and gain; it neglects the pair's short-channel curve, so it is
  // checked to be of the same size here, the error itself is reported by `ebcml nm`.
  auto f = nm::nm_formula_v(d);
  ASSERT_TRUE(f.has_value());
  EXPECT_GT(*f, 0.5 * d.nm_v);
  EXPECT_LT(*f, 2.0 * d.nm_v);
  auto s = nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_25C"), scl_spec(), nm::DcMode::single_ended);
  EXPECT_FALSE(nm::nm_formula_v(s).has_value());  // the book has no single-ended SCL formula
}

TEST(DcNoiseMargin, LeavingADeviceRatingIsAFailureNotNoise) {
  // A first common-mode guess 0.4 V above VCC puts the tail's emitter ~2.05 V up during the first
  // bias search: VCE > vce_max = 1.6 V of npn13G2, which the kit's VBIC model reports (with
  // .option warn=1) and the runner turns into an error naming the deck.
  auto s = cml_spec();
  s.vcm_drop_v = -0.4;
  try {
    nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_125C"), s, nm::DcMode::differential);
    FAIL() << "no error";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("device outside its rating"), std::string::npos) << m;
    EXPECT_NE(m.find("Vce_max"), std::string::npos) << m;
  }
}

TEST(DcNoiseMargin, BadCellsAreErrorsNamingTheNetlist) {
  auto s = cml_spec();
  s.cell.subckt = "no_such_cell";
  try {
    nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_25C"), s, nm::DcMode::differential);
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("cml_buf_nm.sp: no .subckt no_such_cell"), std::string::npos) << e.what();
  }
  s = cml_spec();
  s.cell.ports[6] = "VBIAS";  // the netlist says VBB
  EXPECT_THROW(nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_25C"), s, nm::DcMode::differential), Error);
  s = cml_spec();
  s.cell.functions["Z"] = "A&B";
  EXPECT_THROW(nm::measure_dc_nm(dc_engine(), corner("tt_1p20V_25C"), s, nm::DcMode::differential), Error);
}
