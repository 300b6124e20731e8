// 8-bit ripple add/subtract unit: sum = a + b, or a - b when subtract is high.
// Every bit is a sky130_fd_sc_hd__fa_1, since ABC does not map multi-output cells.
// subtract has the widest fanout (the B-side inversion of all eight bits and the
// carry-in of bit 0), so it goes through a sky130_fd_sc_hd__clkbuf_8. The critical
// path runs from subtract through the clkbuf_8, bit 0's inversion and the carry chain.
module ripple_adder (a, b, subtract, sum, cout, overflow);
  input [7:0] a;
  input [7:0] b;
  input subtract;
  output [7:0] sum;
  output cout;
  output overflow;

  wire sub_buf;
  wire [7:0] b_side;
  wire [8:0] carry;

  sky130_fd_sc_hd__clkbuf_8 sub_drive (.A(subtract), .X(sub_buf));

  assign b_side = b ^ {8{sub_buf}};
  assign carry[0] = sub_buf;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bit_
      sky130_fd_sc_hd__fa_1 adder (
        .A(a[i]),
        .B(b_side[i]),
        .CIN(carry[i]),
        .COUT(carry[i + 1]),
        .SUM(sum[i])
      );
    end
  endgenerate

  assign cout = carry[8];
  assign overflow = carry[8] ^ carry[7];
endmodule
