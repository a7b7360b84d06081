module xor_top (a, b, x);
  input a, b;
  output x;
  sky130_fd_sc_hd__xor2_1 gate (.A(a), .B(b), .X(x));
endmodule
