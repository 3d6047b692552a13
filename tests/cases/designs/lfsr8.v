// 8-bit Fibonacci LFSR, taps x^8 + x^6 + x^5 + x^4 + 1 (maximal length, 255 states), shifting
// towards q[7] (ebcml design, issue 12). It starts from 8'h01 (the all-zero state is a lock-up).
module lfsr8 (
  input  wire       clk,
  output reg  [7:0] q
);
  initial q = 8'h01;
  always @(posedge clk)
    q <= {q[6:0], q[7] ^ q[5] ^ q[4] ^ q[3]};
endmodule
