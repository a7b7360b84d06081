module liberty_chain (a, b, y);
  input a;
  input b;
  output y;
  wire n;
  sky130_fd_sc_hd__inv_1 inverter (.A(a), .Y(n));
  sky130_fd_sc_hd__xor2_1 gate (.A(n), .B(b), .X(y));
endmodule
