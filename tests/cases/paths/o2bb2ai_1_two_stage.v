// An o2bb2ai_1 whose B inputs switch as well, so that OpenSTA merges their slower slew
// into Y, and an inverter after it
module two_stage(a1_n, a2_n, b1, b2, y);
  input a1_n;
  input a2_n;
  input b1;
  input b2;
  output y;
  wire n;

  sky130_fd_sc_hd__o2bb2ai_1 first (.A1_N(a1_n), .A2_N(a2_n), .B1(b1), .B2(b2), .Y(n));
  sky130_fd_sc_hd__inv_1 second (.A(n), .Y(y));
endmodule
