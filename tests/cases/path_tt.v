// written by tests/cases/paths.py, not edited by hand
module path_tt (
  in, tie_u2_a2, tie_u2_b1, tie_u2_b2, tie_u2_c1, tie_u3_b, tie_u3_c, tie_u4_a1, tie_u4_a2, tie_u4_a3, tie_u4_s0, tie_u4_s1, tie_u5_b, tie_u5_cin, out
);
  input in;
  input tie_u2_a2;
  input tie_u2_b1;
  input tie_u2_b2;
  input tie_u2_c1;
  input tie_u3_b;
  input tie_u3_c;
  input tie_u4_a1;
  input tie_u4_a2;
  input tie_u4_a3;
  input tie_u4_s0;
  input tie_u4_s1;
  input tie_u5_b;
  input tie_u5_cin;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__a221oi_1 u2 (.A1(n1), .A2(tie_u2_a2), .B1(tie_u2_b1), .B2(tie_u2_b2), .C1(tie_u2_c1), .Y(n2));
  sky130_fd_sc_hd__xnor3_1 u3 (.A(n2), .B(tie_u3_b), .C(tie_u3_c), .X(n3));
  sky130_fd_sc_hd__mux4_2 u4 (.A0(n3), .A1(tie_u4_a1), .A2(tie_u4_a2), .A3(tie_u4_a3), .S0(tie_u4_s0), .S1(tie_u4_s1), .X(n4));
  sky130_fd_sc_hd__fa_2 u5 (.A(n4), .B(tie_u5_b), .CIN(tie_u5_cin), .COUT(out), .SUM());
  sky130_fd_sc_hd__inv_1 u_load_n3_1 (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n3_2 (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n3_3 (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n3_4 (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n3_5 (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n3_6 (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n3_7 (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n3_8 (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n3_9 (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n4_1 (.A(n4), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n4_2 (.A(n4), .Y());
  sky130_fd_sc_hd__inv_1 u_load_n4_3 (.A(n4), .Y());
endmodule
