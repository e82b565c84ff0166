module coupled_wires_2_top (
  a1, a2,
  y1, y2
);
  input a1;
  input a2;
  output y1;
  output y2;
  wire track1;
  wire track2;

  sky130_fd_sc_hd__inv_1 u_drv1 (.A(a1), .Y(track1));
  sky130_fd_sc_hd__inv_1 u_sink1 (.A(track1), .Y(y1));
  sky130_fd_sc_hd__inv_1 u_drv2 (.A(a2), .Y(track2));
  sky130_fd_sc_hd__inv_1 u_sink2 (.A(track2), .Y(y2));
endmodule
