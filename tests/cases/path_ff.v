// written by tests/cases/paths.py, not edited by hand
module path_ff (
  in, tie_u1_te_b, tie_u2_te_b, out
);
  input in;
  input tie_u1_te_b;
  input tie_u2_te_b;
  output out;
  wire n1;

  sky130_fd_sc_hd__ebufn_8 u1 (.A(in), .TE_B(tie_u1_te_b), .Z(n1));
  sky130_fd_sc_hd__ebufn_8 u2 (.A(n1), .TE_B(tie_u2_te_b), .Z(out));
endmodule
