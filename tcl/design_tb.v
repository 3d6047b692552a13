// Testbench of `ebcml design` (src/design/rtl_sim.h), rendered for {{top}}: the RTL simulated by Icarus
// Verilog over the same input vectors as the transistor-level run. Clock period 1000 (ps, nominal:
// the RTL has no delays), rising edge k at 1000 k + 500; the inputs of cycle k + 1 are applied 100
// after edge k; the outputs are printed after each edge (the value ngspice must hold before the
// next one): "EBC_CYCLE k <bits>", bits in the order of the output list below, first bit first.
`timescale 1ps/1ps
module ebc_tb;
  reg {{clock}} = 1'b0;
  reg [{{nin_m1}}:0] ebc_vec [0:{{ncyc_m1}}];
  reg [{{nin_m1}}:0] ebc_v;
{{decls}}
  {{top}} dut ({{conns}});
  always @* begin
{{drive}}
  end
  integer k;
  initial begin
    $readmemb("{{vectors}}", ebc_vec);
    ebc_v = ebc_vec[0];
    for (k = 0; k < {{ncyc}}; k = k + 1) begin
      #500 {{clock}} = 1'b1;
      #100 if (k + 1 < {{ncyc}}) ebc_v = ebc_vec[k + 1];
      #300 {{clock}} = 1'b0;
      #1 $display("EBC_CYCLE %0d %b", k, {{outputs}});
      #99;
    end
    $finish;
  end
endmodule
