module rc_tree_20k_top (
  a, tie_a1, tie_a2, tie_b1, tie_b2, tie_c1,
  y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15, y16
);
  input a;
  input tie_a1;
  input tie_a2;
  input tie_b1;
  input tie_b2;
  input tie_c1;
  output y1;
  output y2;
  output y3;
  output y4;
  output y5;
  output y6;
  output y7;
  output y8;
  output y9;
  output y10;
  output y11;
  output y12;
  output y13;
  output y14;
  output y15;
  output y16;
  wire tree;

  sky130_fd_sc_hd__inv_1 u_drv (.A(a), .Y(tree));
  sky130_fd_sc_hd__inv_1 u_sink1 (.A(tree), .Y(y1));
  sky130_fd_sc_hd__inv_1 u_sink2 (.A(tree), .Y(y2));
  sky130_fd_sc_hd__a221oi_1 u_sink3 (.A1(tree), .A2(tie_a2), .B1(tie_b1), .B2(tie_b2), .C1(tie_c1), .Y(y3));
  sky130_fd_sc_hd__inv_1 u_sink4 (.A(tree), .Y(y4));
  sky130_fd_sc_hd__inv_1 u_sink5 (.A(tree), .Y(y5));
  sky130_fd_sc_hd__a221oi_1 u_sink6 (.A1(tie_a1), .A2(tree), .B1(tie_b1), .B2(tie_b2), .C1(tie_c1), .Y(y6));
  sky130_fd_sc_hd__inv_1 u_sink7 (.A(tree), .Y(y7));
  sky130_fd_sc_hd__inv_1 u_sink8 (.A(tree), .Y(y8));
  sky130_fd_sc_hd__a221oi_1 u_sink9 (.A1(tie_a1), .A2(tie_a2), .B1(tree), .B2(tie_b2), .C1(tie_c1), .Y(y9));
  sky130_fd_sc_hd__inv_1 u_sink10 (.A(tree), .Y(y10));
  sky130_fd_sc_hd__inv_1 u_sink11 (.A(tree), .Y(y11));
  sky130_fd_sc_hd__a221oi_1 u_sink12 (.A1(tie_a1), .A2(tie_a2), .B1(tie_b1), .B2(tree), .C1(tie_c1), .Y(y12));
  sky130_fd_sc_hd__inv_1 u_sink13 (.A(tree), .Y(y13));
  sky130_fd_sc_hd__inv_1 u_sink14 (.A(tree), .Y(y14));
  sky130_fd_sc_hd__a221oi_1 u_sink15 (.A1(tie_a1), .A2(tie_a2), .B1(tie_b1), .B2(tie_b2), .C1(tree), .Y(y15));
  sky130_fd_sc_hd__inv_1 u_sink16 (.A(tree), .Y(y16));
endmodule
