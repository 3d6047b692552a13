// 4-bit adder with its 5-bit result registered (ebcml design, issue 12): a and b come straight from
// the inputs (launched by the clock through set_input_delay), the sum and carry are captured on the
// rising edge.
module adder4_reg (
  input  wire       clk,
  input  wire [3:0] a,
  input  wire [3:0] b,
  output reg  [4:0] s
);
  initial s = 5'd0;
  always @(posedge clk)
    s <= a + b;
endmodule
