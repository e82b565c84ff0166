// written for tests/test_mapping.py: two gates
module two_gates (
  input a,
  input b,
  input c,
  output y
);
  assign y = ~(~(a & b) & c);
endmodule
