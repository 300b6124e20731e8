// The tree instantiates mux2_2, so that every variant times its non-unate S arcs.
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
  assign valid = |request;

  // Each select bit drives up to 32 mux inputs, past the encoder cell's max_capacitance.
  wire [3:0] select;
  generate
    for (i = 0; i < 4; i = i + 1) begin : drive
      sky130_fd_sc_hd__clkbuf_8 select_drive (.A(chain[64 + i]), .X(select[i]));
    end
  endgenerate

  // one level per select bit, 32, 16, 8 and 4 muxes wide
  wire [127:0] level;
  assign level[63:0] = data;
  generate
    for (i = 0; i < 60; i = i + 1) begin : tree
      localparam integer DEPTH = i < 32 ? 0 : i < 48 ? 1 : i < 56 ? 2 : 3;
      localparam integer FIRST = DEPTH == 0 ? 0 : DEPTH == 1 ? 32 : DEPTH == 2 ? 48 : 56;
      localparam integer BASE = DEPTH == 0 ? 0 : DEPTH == 1 ? 64 : DEPTH == 2 ? 96 : 112;
      localparam integer WORD = (i - FIRST) / 4;
      localparam integer BIT = (i - FIRST) % 4;
      sky130_fd_sc_hd__mux2_2 cell (
        .A0(level[BASE + 8*WORD + BIT]),
        .A1(level[BASE + 8*WORD + 4 + BIT]),
        .S(select[DEPTH]),
        .X(level[64 + i])
      );
    end
  endgenerate

  assign out = valid ? level[123:120] : 4'd0;
endmodule
