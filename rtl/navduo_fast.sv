`timescale 1ps/1ps

module navduo_fast (
  input  logic        clk_2g,
  input  logic        rst_n,
  input  logic        word_toggle,
  input  logic [31:0] tx_next,
  input  logic [2:0]  phase_sel,
  input  logic        bc_dec,
  output logic [7:0]  d2g,
  output logic [3:0]  decisions
);

  logic        toggle_seen;
  logic        boundary;
  logic [1:0]  byte_index;
  logic [1:0]  byte_now;
  logic [31:8] word_rest;
  logic [7:0]  byte_next;
  logic        dec_rise;
  logic        dec_fall;
  logic        dec_pick;

  // 32:8 stage

  // word_toggle flips at every word edge, so the first 2 GHz edge after it
  // sees a difference and starts byte 0 of the new word
  assign boundary = word_toggle ^ toggle_seen;
  assign byte_now = boundary ? 2'd0 : byte_index;

  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      byte_index  <= 2'd0;
    end else begin
      toggle_seen <= word_toggle;
      byte_index  <= byte_now + 2'd1;
    end

  // Each byte is launched on the falling edge before its 2 GHz cycle,
  // because the serializer's rank takes d2g on ck2g[4] and a launch on the
  // rising edge reaches it too late at the slow corner. The byte is picked
  // a rising edge earlier. Once the word boundary is found, byte_index holds
  // the number of the coming cycle's byte, and it is 3 on the edge that
  // coincides with the word edge, where byte 0 of the next word comes
  // straight from tx_next and the rest of that word is kept.
  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) begin
      word_rest <= '0;
      byte_next <= 8'd0;
    end else begin
      case (byte_index)
        2'd0:    byte_next <= word_rest[15:8];
        2'd1:    byte_next <= word_rest[23:16];
        2'd2:    byte_next <= word_rest[31:24];
        default: byte_next <= tx_next[7:0];
      endcase
      if (byte_index == 2'd3)
        word_rest <= tx_next[31:8];
    end

  // reset synchronously, since the kit's only flip-flop with an
  // asynchronous reset is a slow single-strength cell
  always_ff @(negedge clk_2g)
    if (!rst_n)
      d2g <= 8'd0;
    else
      d2g <= byte_next;

  // decision capture

  // Phases 0 to 3 are caught on the rising edge that ends their cycle and
  // phases 4 to 7 on the falling edge half a cycle later. That leaves at
  // least 312 ps after the slicer clock (about 270 ps at ss once ckbuf2g
  // and phmux are counted) for a decision that can take 190 ps at ss.
  // Both captures enter the shift register on the same rising edge.
  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n)
      dec_rise <= 1'b0;
    else
      dec_rise <= bc_dec;

  always_ff @(negedge clk_2g or negedge rst_n)
    if (!rst_n)
      dec_fall <= 1'b0;
    else
      dec_fall <= bc_dec;

  assign dec_pick = phase_sel[2] ? dec_fall : dec_rise;

  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n)
      decisions <= 4'd0;
    else
      decisions <= {dec_pick, decisions[3:1]};

endmodule
