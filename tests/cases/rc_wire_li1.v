module rc_wire_li1_top (
  a,
  y1
);
  input a;
  output y1;
  wire line;

  sky130_fd_sc_hd__inv_1 u_drv (.A(a), .Y(line));
  sky130_fd_sc_hd__inv_1 u_sink1 (.A(line), .Y(y1));
endmodule
