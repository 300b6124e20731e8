// A ripple from the least significant bit up. Each step is an and-or, which ABC maps to
// a21oi_1 and o2bb2ai_1.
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
