module adder_top (a, b, cin, cout, sum);
  input a, b, cin;
  output cout, sum;
  sky130_fd_sc_hd__fa_2 adder (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));
endmodule
