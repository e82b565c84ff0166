// written by tests/cases/paths.py, not edited by hand
module path_ss (
  in, tie_u2_a2, tie_u2_b1, tie_u2_b2, tie_u2_c1, tie_u3_b, tie_u3_c, out
);
  input in;
  input tie_u2_a2;
  input tie_u2_b1;
  input tie_u2_b2;
  input tie_u2_c1;
  input tie_u3_b;
  input tie_u3_c;
  output out;
  wire n1;
  wire n2;
  wire n3;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__a221oi_1 u2 (.A1(n1), .A2(tie_u2_a2), .B1(tie_u2_b1), .B2(tie_u2_b2), .C1(tie_u2_c1), .Y(n2));
  sky130_fd_sc_hd__xnor3_1 u3 (.A(n2), .B(tie_u3_b), .C(tie_u3_c), .X(n3));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(out));
  sky130_fd_sc_hd__inv_1 u_load_out_1 (.A(out), .Y());
  sky130_fd_sc_hd__inv_1 u_load_out_2 (.A(out), .Y());
  sky130_fd_sc_hd__inv_1 u_load_out_3 (.A(out), .Y());
  sky130_fd_sc_hd__inv_1 u_load_out_4 (.A(out), .Y());
  sky130_fd_sc_hd__inv_1 u_load_out_5 (.A(out), .Y());
  sky130_fd_sc_hd__inv_1 u_load_out_6 (.A(out), .Y());
  sky130_fd_sc_hd__inv_1 u_load_out_7 (.A(out), .Y());
  sky130_fd_sc_hd__inv_1 u_load_out_8 (.A(out), .Y());
  sky130_fd_sc_hd__inv_1 u_load_out_9 (.A(out), .Y());
endmodule
