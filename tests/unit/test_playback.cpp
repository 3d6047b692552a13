// The delay model played back in ngspice carries the calculator's own number: the element of
// decks/delay_model.sp, given the delay `ebcml predict` evaluates (calculator_tau_s) at a swing
// between the fitted ones, delays a differential edge by that number to 0.1 %.
#include <gtest/gtest.h>

#include <fmt/format.h>

#include "deck/render.h"
#include "cells/catalog.h"
#include "fit/delay_calculator.h"
#include "fit/playback.h"
#include "spice/runner.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

TEST(Playback, ModelElementDelaysByTheCalculator) {
  fit::FitResult fr;
  fr.cell = "t";
  fit::FormResult f;
  f.form.wn = f.form.per_swing = true;
  f.ok = true;
  f.model.form = f.form;
  f.model.by_swing[0.5] = {0, 0.04e-18, 1.5e-15, 0, 1.5e-9};
  f.model.by_swing[0.6] = {0, 0.05e-18, 2.0e-15, 0, 1.2e-9};
  fr.forms = {f};
  fr.calculator = 0;
  const double td = fit::calculator_tau_s(fr, {20e-6, 0.55, 35e-15}, 4e-6);
  std::string dir = test::fresh_dir("playback");
  std::string model = dir + "/model.sp";
  write_file_atomic(model, deck::render_file(deck::decks_dir() + "/delay_model.sp", {{"cell", "t"}, {"form", f.form.name()}}));
  spice::RunOptions opt;
  opt.work_root = dir;
  auto r = spice::run_deck(kit::find_kit(),
                           deck::render_file(test::case_path("playback_tb.sp"), {{"model", model}, {"td", fmt::format("{:.9g}", td)}}),
                           "playback_tb", opt);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_NEAR(r.parsed.meas.at("td_meas") / td, 1.0, 0.001);
}

// `ebcml predict` and `ebcml playback` answer with one evaluation: at a point playback measured (a
// swing between the model's fitted ones, a load off the grid) predict sizes the cell to the same
// W_n and returns the same delay to 0.1 %, which the element carried through ngspice.
TEST(Playback, PredictAgreesWithPlaybackAtItsPoint) {
  spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("playback-cache")));
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell("scl_buf_r");
  fit::FitResult fr;
  fr.cell = cell.name;
  fr.arc = fit::delay_arc(cell);
  fr.av = cell.family.av;
  fit::FormResult f;
  f.form.wn = f.form.per_swing = true;
  f.ok = true;
  f.model.form = f.form;
  // Coefficients of the order `ebcml fit scl_buf_r` finds (k ~ 2.5 fF/um of W_n).
  f.model.by_swing[0.5] = {0, 0.05e-18, 0.1e-15, 0, 2.5e-9};
  f.model.by_swing[0.7] = {0, 0.05e-18, 0.1e-15, 0, 2.6e-9};
  fr.forms = {f};
  fr.calculator = 0;
  fr.bound_pct = 1.5;
  auto pb = fit::playback(eng, test::tt_corner(), cell, fr, {0.65}, {35e-15});
  ASSERT_EQ(pb.points.size(), 4u);
  const auto& p = pb.points[1];
  auto pr = fit::predict(eng, test::tt_corner(), cell, fr, p.at);
  EXPECT_NEAR(pr.w_n_m / p.w_n_m, 1.0, 1e-9);
  EXPECT_NEAR(pr.tau_s / p.model_tau_s, 1.0, 0.001);
  EXPECT_NEAR(pr.tau_s / p.element_tau_s, 1.0, 0.005);  // through ngspice, read to half a 1 ps step
  EXPECT_DOUBLE_EQ(pr.bound_pct, 1.5);
  // Outside the fitted ranges: one line naming the netlist and the range.
  auto refused = [&](const fit::GridPoint& at, const std::string& range) {
    try {
      fit::predict(eng, test::tt_corner(), cell, fr, at);
      ADD_FAILURE() << "no error at Iss " << at.iss_a << " Vswing " << at.vswing_v << " CL " << at.cl_f;
    } catch (const Error& e) {
      const std::string m = e.what();
      EXPECT_NE(m.find(cell.netlist), std::string::npos) << m;
      EXPECT_NE(m.find(range), std::string::npos) << m;
    }
  };
  refused({p.at.iss_a, 0.8, 35e-15}, "outside the fitted range 0.5..0.7 V");
  refused({p.at.iss_a, 0.65, 150e-15}, "outside the fitted range 0..120 fF");
  refused({p.at.iss_a * 1e3, 0.65, 35e-15}, "regions M and H at Vswing 0.65 V");
  refused({p.at.iss_a * 1e-3, 0.65, 35e-15}, "regions M and H at Vswing 0.65 V");
}
