`timescale 1ps/1ps

module navduo_frames
  import navduo_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [3:0] plain,
  input  logic [3:0] plain_valid,
  input  logic [3:0] origin,
  output logic       decided,
  output logic       reporting,
  output logic       boundary,
  output logic [5:0] boundary_frame,
  output logic       frame_good,
  output logic [7:0] frame_figure,
  output logic [3:0] rx_word,
  output logic       rx_valid
);

  // a frame's 64 bits, first bit received in bit 63
  logic        started,       started_n;
  logic        fallback,      fallback_n;
  logic [1:0]  shift,         shift_n;
  logic [3:0]  previous;
  logic [6:0]  synced_words,  synced_words_n;
  logic [3:0]  word_in_frame, word_in_frame_n;
  logic [5:0]  frame,         frame_n;
  logic [3:0]  aligned;
  logic [7:0]  joined;
  logic [63:0] frame_bits,    frame_bits_n;
  logic [23:0] crc,           crc_n;
  logic        decided_n,     reporting_n;
  logic        boundary_n;
  logic [5:0]  boundary_frame_n;
  logic        good_n;
  logic [7:0]  figure_n;
  logic        payload,       payload_n;
  logic        head;
  logic [1:0]  origin_at;
  logic [4:0]  marker_distance;
  logic [3:0]  delayed      [PAYLOAD_DELAY_WORDS];
  logic [1:0]  delayed_kind [PAYLOAD_DELAY_WORDS];

  always_comb begin
    origin_at = 2'd0;
    for (int j = 3; j >= 0; j--)
      if (origin[j])
        origin_at = 2'(j);
  end

  // bits from the stream's frame origin on, four to a word, a word late
  assign joined  = {plain, previous};
  assign aligned = 4'(joined >> shift);
  assign head    = started && !fallback && !decided;

  always_comb begin
    started_n        = started;
    fallback_n       = fallback;
    shift_n          = shift;
    synced_words_n   = synced_words;
    word_in_frame_n  = word_in_frame;
    frame_n          = frame;
    frame_bits_n     = frame_bits;
    crc_n            = crc;
    decided_n        = decided;
    reporting_n      = reporting;
    payload_n        = payload;
    boundary_n       = 1'b0;
    boundary_frame_n = boundary_frame;
    good_n           = 1'b0;
    figure_n         = frame_figure;
    marker_distance  = 5'd0;

    // without the origin soon after the lock, the stream is taken as payload as it stands
    if (!started && origin != 4'd0) begin
      started_n = 1'b1;
      shift_n   = origin_at;
    end else if (!started && plain_valid == 4'hf) begin
      if (synced_words == 7'(NO_ORIGIN_WORDS - 1)) begin
        started_n   = 1'b1;
        fallback_n  = 1'b1;
        decided_n   = 1'b1;
        reporting_n = 1'b0;
        payload_n   = 1'b1;
      end
      synced_words_n = synced_words + 7'd1;
    end

    if (started && !fallback && !payload) begin
      frame_bits_n = {frame_bits[59:0], aligned[0], aligned[1], aligned[2], aligned[3]};

      // running check over marker, number, figure and spare
      if (word_in_frame == 4'd0)
        crc_n = FRAME_CRC_INIT;
      if (word_in_frame < 4'(FRAME_CHECKED_BITS / 4))
        for (int j = 0; j < 4; j++)
          crc_n = {crc_n[22:0], 1'b0} ^ ((crc_n[23] ^ aligned[j]) ? FRAME_CRC_POLY : 24'd0);

      // The first frame's marker tells a far end that reports from one that
      // sends payload, and the first tap boundary waits for it.
      marker_distance = 5'd0;
      for (int j = 0; j < 16; j++)
        marker_distance = marker_distance + 5'(frame_bits_n[j] ^ FRAME_MARKER[j]);
      if (!decided && word_in_frame == 4'd3) begin
        decided_n        = 1'b1;
        reporting_n      = marker_distance <= 5'(MARKER_TOLERANCE);
        payload_n        = !reporting_n;
        boundary_n       = reporting_n;
        boundary_frame_n = 6'd0;
      end

      // a frame's end is the next frame's boundary
      if (decided && word_in_frame == 4'd15) begin
        good_n           = frame_bits_n[63:48] == FRAME_MARKER && frame_bits_n[47:40] == 8'(frame)
                           && frame_bits_n[23:0] == crc_n;
        figure_n         = frame_bits_n[39:32];
        frame_n          = frame + 6'd1;
        boundary_n       = 1'b1;
        boundary_frame_n = frame + 6'd1;
        payload_n        = frame == 6'(FRAMES - 1);
      end
      word_in_frame_n = word_in_frame + 4'd1;
    end

    if (!enable) begin
      started_n       = 1'b0;
      fallback_n      = 1'b0;
      shift_n         = 2'd0;
      synced_words_n  = 7'd0;
      word_in_frame_n = 4'd0;
      frame_n         = 6'd0;
      decided_n       = 1'b0;
      reporting_n     = 1'b0;
      payload_n       = 1'b0;
      boundary_n      = 1'b0;
      good_n          = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started        <= 1'b0;
      fallback       <= 1'b0;
      shift          <= 2'd0;
      previous       <= 4'd0;
      synced_words   <= 7'd0;
      word_in_frame  <= 4'd0;
      frame          <= 6'd0;
      frame_bits     <= 64'd0;
      crc            <= FRAME_CRC_INIT;
      decided        <= 1'b0;
      reporting      <= 1'b0;
      payload        <= 1'b0;
      boundary       <= 1'b0;
      boundary_frame <= 6'd0;
      frame_good     <= 1'b0;
      frame_figure   <= 8'd0;
    end else begin
      started        <= started_n;
      fallback       <= fallback_n;
      shift          <= shift_n;
      previous       <= plain;
      synced_words   <= synced_words_n;
      word_in_frame  <= word_in_frame_n;
      frame          <= frame_n;
      frame_bits     <= frame_bits_n;
      crc            <= crc_n;
      decided        <= decided_n;
      reporting      <= reporting_n;
      payload        <= payload_n;
      boundary       <= boundary_n;
      boundary_frame <= boundary_frame_n;
      frame_good     <= good_n;
      frame_figure   <= figure_n;
    end

  // The payload waits four words in line, so that a far end without
  // reports, known only from the first frame's marker, is delivered from
  // its first bit. Kind 1 is a word of that marker, kind 2 payload.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < PAYLOAD_DELAY_WORDS; k++) begin
        delayed[k]      <= 4'd0;
        delayed_kind[k] <= 2'd0;
      end
      rx_word  <= 4'd0;
      rx_valid <= 1'b0;
    end else begin
      delayed[0]      <= fallback ? plain : aligned;
      delayed_kind[0] <= !enable ? 2'd0 : (started && (fallback || payload)) ? 2'd2 : head ? 2'd1 : 2'd0;
      for (int k = 1; k < PAYLOAD_DELAY_WORDS; k++) begin
        delayed[k]      <= delayed[k - 1];
        delayed_kind[k] <= enable ? delayed_kind[k - 1] : 2'd0;
      end
      rx_word  <= delayed[PAYLOAD_DELAY_WORDS - 1];
      rx_valid <= enable && (delayed_kind[PAYLOAD_DELAY_WORDS - 1] == 2'd2
                             || (delayed_kind[PAYLOAD_DELAY_WORDS - 1] == 2'd1 && decided && !reporting));
    end

endmodule
