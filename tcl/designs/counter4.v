// 4-bit counter with enable and synchronous reset: the small design `ebcml libcheck` maps onto
// every library (tcl/yosys_map.tcl) and times in OpenSTA (tcl/sta_sdf.tcl).
module counter4 (
  input  wire       clk,
  input  wire       rst,
  input  wire       en,
  output reg  [3:0] q
);
  always @(posedge clk)
    if (rst) q <= 4'd0;
    else if (en) q <= q + 4'd1;
endmodule
