// The delay model played back in ngspice carries the model's own number: the element generated from
// a DelayModel delays a differential edge by eq. (7.2) evaluated at the instance's parameters.
#include <gtest/gtest.h>

#include "deck/render.h"
#include "fit/scl_delay.h"
#include "spice/runner.h"
#include "test_support.h"
#include "util/text.h"

using namespace ebcml;

TEST(Playback, ModelElementDelaysByTheModel) {
  for (bool per_swing : {false, true}) {
    fit::DelayModel m;
    m.form.wn = true;
    m.form.per_swing = per_swing;
    m.by_swing[0.5] = {0, 0.04e-18, 1.5e-15, 0, 1.5e-9};
    if (per_swing) m.by_swing[0.6] = {0, 0.05e-18, 2.0e-15, 0, 1.2e-9};  // the one the deck uses
    std::string dir = test::fresh_dir("playback");
    std::string model = dir + "/model.sp";
    write_file_atomic(model, deck::render_file(deck::decks_dir() + "/delay_model.sp",
                                               {{"cell", "t"}, {"form", m.form.name()},
                                                {"td", fit::spice_expression(m)}}));
    spice::RunOptions opt;
    opt.work_root = dir;
    auto r = spice::run_deck(kit::find_kit(), deck::render_file(test::case_path("playback_tb.sp"), {{"model", model}}),
                             "playback_tb", opt);
    ASSERT_TRUE(r.ok) << r.error;
    double expect = m.tau({20e-6, 0.6, 10e-15, 4e-6, 0});
    EXPECT_NEAR(r.parsed.meas.at("td_meas") / expect, 1.0, 0.002) << m.form.name();
  }
}
