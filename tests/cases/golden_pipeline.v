// A small gate-level pipeline of the sample libraries' cells (flip-flops, AND2, inverter, buffer),
// timed by tests/golden/sta_samples.tcl.
module golden_pipeline (clk, a, b, z);
  input clk, a, b;
  output z;
  wire qa, qb, n1, n2, n3;
  scl_dff_r ra (.D(a), .CK(clk), .Q(qa));
  scl_dff_r rb (.D(b), .CK(clk), .Q(qb));
  scl_and2_r g1 (.A(qa), .B(qb), .Z(n1));
  scl_inv_r g2 (.A(n1), .Z(n2));
  scl_buf_r g3 (.A(n2), .Z(n3));
  scl_dff_r rz (.D(n3), .CK(clk), .Q(z));
endmodule
