// Two level-sensitive latches in a master-slave pair (the master open while clk is low), written as
// Yosys' own latch cells (an inferred latch is a warning, and libcheck runs Yosys with warnings as
// errors; yosys_map.tcl reads with -icells): the design `ebcml libcheck` maps to see which latch cell dfflibmap picks (issue 11: an SCL
// latch on VDD, never the npn13G2 latch on VCC, which the library marks dont_use).
module latch2 (
  input  wire clk,
  input  wire d,
  output wire q
);
  wire m;
  \$_DLATCH_N_ master (.E(clk), .D(d), .Q(m));
  \$_DLATCH_P_ slave (.E(clk), .D(m), .Q(q));
endmodule
