// Icarus runs without a limit in seconds: the testbench ends with $finish after the stimulus's
// cycles, and an RTL with a combinational loop, which would hold vvp at one instant without end, is
// refused by Yosys's check before iverilog runs (tcl/design_rtl_check.tcl).
#include <gtest/gtest.h>

#include <filesystem>

#include "deck/render.h"
#include "design/rtl_sim.h"
#include "design/stimulus.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

TEST(Design, TestbenchEndsWithFinishAfterItsCycles) {
  // The template's only loop runs {{ncyc}} cycles and $finish follows it; nothing else loops.
  const std::string tb = read_file(deck::project_dir() + "/tcl/design_tb.v");
  const auto loop = tb.find("for (k = 0; k < {{ncyc}}; k = k + 1) begin");
  ASSERT_NE(loop, std::string::npos);
  EXPECT_NE(tb.find("$finish;", loop), std::string::npos);
  EXPECT_EQ(tb.find("forever"), std::string::npos);
  EXPECT_EQ(tb.find("while"), std::string::npos);
  EXPECT_EQ(tb.find("always #"), std::string::npos);
}

TEST(Design, RtlWithACombinationalLoopIsRefusedBeforeIcarus) {
  // With en high, a = ~a through b: vvp would toggle it at one instant and never reach $finish.
  const std::string dir = test::fresh_dir("design-rtl-loop");
  const std::string rtl = dir + "/ring.v";
  write_file_atomic(rtl,
                    "module ring(input clk, input en, output reg q);\n"
                    "  wire a, b;\n"
                    "  assign a = en ? ~b : 1'b0;\n"
                    "  assign b = a;\n"
                    "  always @(posedge clk) q <= a;\n"
                    "endmodule\n");
  design::Netlist n;
  n.top = "ring";
  n.source = rtl;
  n.ports = {{"clk", true, {"clk"}}, {"en", true, {"en"}}, {"q", false, {"q"}}};
  std::string err;
  try {
    design::simulate_rtl(rtl, n, "clk", design::make_stimulus(n, "clk", 16), dir + "/sim");
  } catch (const Error& e) {
    err = e.what();
  }
  EXPECT_NE(err.find("E3045 " + rtl + ": not simulated: yosys on "), std::string::npos) << err;
  EXPECT_NE(err.find("found logic loop in module ring"), std::string::npos) << err;
  EXPECT_FALSE(std::filesystem::exists(dir + "/sim/ebc_tb.vvp")) << "iverilog ran";
}
