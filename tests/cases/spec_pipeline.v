// A register-to-register path of the sample libraries' cells with no level shift (every data pin at
// the upper level), for the timing spec's test (tests/unit/test_timing_spec.cpp): OpenSTA times it
// from the samples with the spec's SDC, and its SPEF and ngspice deck carry the spec's wires.
module spec_pipeline (clk, a, z);
  input clk, a;
  output z;
  wire qa, n1, n2;
  scl_dff_r ra (.D(a), .CK(clk), .Q(qa));
  scl_buf_r g1 (.A(qa), .Z(n1));
  scl_inv_r g2 (.A(n1), .Z(n2));
  scl_dff_r rz (.D(n2), .CK(clk), .Q(z));
endmodule
