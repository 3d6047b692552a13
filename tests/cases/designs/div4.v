// Divide-by-4 as RTL (ebcml design, issue 12): the 2-bit Johnson counter of `ebcml divider`
// (00 -> 01 -> 11 -> 10), here on flip-flops; q[1] and q[0] are the clock divided by 4, in quadrature.
module div4 (
  input  wire       clk,
  output reg  [1:0] q
);
  initial q = 2'b00;
  always @(posedge clk)
    q <= {q[0], ~q[1]};
endmodule
