// Behavioural reference of the adder, which instantiates no cell, so that its proof
// does not rest on the library's fa_1 model alone.
module ripple_adder (a, b, subtract, sum, cout, overflow);
  input [7:0] a;
  input [7:0] b;
  input subtract;
  output [7:0] sum;
  output cout;
  output overflow;

  wire [7:0] b_side = b ^ {8{subtract}};
  wire [8:0] total = {1'b0, a} + {1'b0, b_side} + {8'd0, subtract};

  assign sum = total[7:0];
  assign cout = total[8];
  assign overflow = (a[7] == b_side[7]) && (sum[7] != a[7]);
endmodule
