// SPICE element lines (deck/spice_line.h): the forms ngspice reads, as the testbenches use them.
#include <gtest/gtest.h>

#include "deck/spice_line.h"

using namespace ebcml;

TEST(SpiceLine, TwoTerminalElementsAndSources) {
  EXPECT_EQ(deck::vsource("VSUP", "sup", "0", deck::brace("vsup")), "VSUP sup 0 {vsup}");
  EXPECT_EQ(deck::vsource("V_VDD", "VDD", "0", 1.2), "V_VDD VDD 0 1.2");
  EXPECT_EQ(deck::capacitor("CW_q1_P", "q1_p", "0", 2e-15), "CW_q1_P q1_p 0 2e-15");
  EXPECT_EQ(deck::capacitor("CL_Z_P", "Z_P", "0", deck::brace("cl")), "CL_Z_P Z_P 0 {cl}");
  EXPECT_EQ(deck::resistor("RW_q1_P", "q1_p", "q1_l_p", 10), "RW_q1_P q1_p q1_l_p 10");
  EXPECT_EQ(deck::bsource_v("BA_P", "a_p", "0", "{cm} + v(vd)/2"), "BA_P a_p 0 V = {cm} + v(vd)/2");
}

TEST(SpiceLine, InstanceWithAndWithoutParameters) {
  EXPECT_EQ(deck::instance("Xl1", {"d_p", "d_n", "sup", "0"}, "scl_dlatch_p"), "Xl1 d_p d_n sup 0 scl_dlatch_p");
  EXPECT_EQ(deck::instance("XDUT", {"a_p", "a_n"}, "scl_buf_r", "w_n={w_n} l_n={l_n}"),
            "XDUT a_p a_n scl_buf_r w_n={w_n} l_n={l_n}");
}
