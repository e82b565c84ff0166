module rc_ladder_top (
  a,
  y1
);
  input a;
  output y1;
  wire ladder;

  sky130_fd_sc_hd__inv_1 u_drv (.A(a), .Y(ladder));
  sky130_fd_sc_hd__inv_1 u_sink1 (.A(ladder), .Y(y1));
endmodule
