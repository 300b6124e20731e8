// Every bit instantiates fa_1, since ABC does not map multi-output cells.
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

  // subtract has the widest fanout, nine loads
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
