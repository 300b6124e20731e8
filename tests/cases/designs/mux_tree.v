module mux_tree (request, data, out, valid);
  input [15:0] request;
  input [63:0] data;
  output [3:0] out;
  output valid;

  // index of the highest request
  wire [67:0] chain;
  assign chain[3:0] = 4'd0;

  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : decode
      localparam [3:0] INDEX = i;
      assign chain[4*i + 4 +: 4] = request[i] ? INDEX : chain[4*i +: 4];
    end
  endgenerate
  wire [3:0] select = chain[67:64];
  assign valid = |request;

  // one level per select bit
  wire [31:0] level1;
  wire [15:0] level2;
  wire [7:0] level3;
  wire [3:0] level4;

  generate
    for (i = 0; i < 8; i = i + 1) begin : l1
      assign level1[4*i +: 4] = select[0] ? data[8*i + 4 +: 4] : data[8*i +: 4];
    end
    for (i = 0; i < 4; i = i + 1) begin : l2
      assign level2[4*i +: 4] = select[1] ? level1[8*i + 4 +: 4] : level1[8*i +: 4];
    end
    for (i = 0; i < 2; i = i + 1) begin : l3
      assign level3[4*i +: 4] = select[2] ? level2[8*i + 4 +: 4] : level2[8*i +: 4];
    end
  endgenerate
  assign level4 = select[3] ? level3[7:4] : level3[3:0];

  assign out = valid ? level4 : 4'd0;
endmodule
