// 4-bit synchronous counter with enable (ebcml design, issue 12). No reset pin: the registers start
// from their initial value (the transistor-level run sets it with .ic).
module counter4_en (
  input  wire       clk,
  input  wire       en,
  output reg  [3:0] q
);
  initial q = 4'd0;
  always @(posedge clk)
    if (en) q <= q + 4'd1;
endmodule
