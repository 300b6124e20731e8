module fa_1_one (A, B, CIN, COUT, SUM);
  input A, B, CIN;
  output COUT, SUM;

  sky130_fd_sc_hd__fa_1 adder (.A(A), .B(B), .CIN(CIN), .COUT(COUT), .SUM(SUM));
endmodule
