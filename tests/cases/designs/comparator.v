// 8-bit unsigned magnitude comparator, written as a ripple from the least significant
// bit up. At each bit, a greater (a & ~b) decides, and otherwise (a | ~b) passes the
// verdict of the lower bits on; this and-or step is the shape of a21oi_1 and, in the
// other polarity, of o2bb2ai_1. Equality comes from the same chain of less-than.
module comparator (a, b, gt, lt, eq);
  input [7:0] a;
  input [7:0] b;
  output gt;
  output lt;
  output eq;

  wire [8:0] greater;
  wire [8:0] less;

  assign greater[0] = 1'b0;
  assign less[0] = 1'b0;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bit_
      assign greater[i + 1] = (a[i] & ~b[i]) | ((a[i] | ~b[i]) & greater[i]);
      assign less[i + 1] = (~a[i] & b[i]) | ((~a[i] | b[i]) & less[i]);
    end
  endgenerate

  assign gt = greater[8];
  assign lt = less[8];
  assign eq = ~(greater[8] | less[8]);
endmodule
