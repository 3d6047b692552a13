// A hand-written netlist with a planted level violation (ebcml design --netlist, CMakeLists.txt
// cli_design_level_violation): the upper-level output of u1 (scl_inv_r) drives the lower-level input
// B of u2 (scl_and2_r) with no level shifter scl_ls_r between them. It must be rejected by name,
// never timed or simulated (the RTL given beside it is not reached).
module planted (clk, a, b, q);
  input clk, a, b;
  output q;
  wire na, d;
  scl_inv_r u1 (.A(a), .Z(na));
  scl_and2_r u2 (.A(b), .B(na), .Z(d));
  scl_dff_r u3 (.D(d), .CK(clk), .Q(q));
endmodule
