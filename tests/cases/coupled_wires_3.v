module coupled_wires_3_top (
  a1, a2, a3,
  y1, y2, y3
);
  input a1;
  input a2;
  input a3;
  output y1;
  output y2;
  output y3;
  wire track1;
  wire track2;
  wire track3;

  sky130_fd_sc_hd__inv_1 u_drv1 (.A(a1), .Y(track1));
  sky130_fd_sc_hd__inv_1 u_sink1 (.A(track1), .Y(y1));
  sky130_fd_sc_hd__inv_1 u_drv2 (.A(a2), .Y(track2));
  sky130_fd_sc_hd__inv_1 u_sink2 (.A(track2), .Y(y2));
  sky130_fd_sc_hd__inv_1 u_drv3 (.A(a3), .Y(track3));
  sky130_fd_sc_hd__inv_1 u_sink3 (.A(track3), .Y(y3));
endmodule
