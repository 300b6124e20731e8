module mux2_2_one (a0, a1, s, x);
  input a0;
  input a1;
  input s;
  output x;

  sky130_fd_sc_hd__mux2_2 mux (.A0(a0), .A1(a1), .S(s), .X(x));
endmodule
