module rc_mesh_10x10_top (
  a,
  y1, y2, y3, y4
);
  input a;
  output y1;
  output y2;
  output y3;
  output y4;
  wire grid;

  sky130_fd_sc_hd__inv_1 u_drv (.A(a), .Y(grid));
  sky130_fd_sc_hd__inv_1 u_sink1 (.A(grid), .Y(y1));
  sky130_fd_sc_hd__inv_1 u_sink2 (.A(grid), .Y(y2));
  sky130_fd_sc_hd__inv_1 u_sink3 (.A(grid), .Y(y3));
  sky130_fd_sc_hd__inv_1 u_sink4 (.A(grid), .Y(y4));
endmodule
