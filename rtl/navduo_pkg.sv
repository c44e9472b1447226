`timescale 1ps/1ps

package navduo_pkg;

  typedef enum logic [3:0] {
    ST_RESET      = 4'd0,
    ST_BIAS       = 4'd1,
    ST_LINK_RESET = 4'd2,
    ST_OFFSET     = 4'd3,
    ST_FORWARD_ON = 4'd4,
    ST_HYBRID     = 4'd5,
    ST_WAIT_BACK  = 4'd6,
    ST_TRAIN      = 4'd7,
    ST_RUN        = 4'd8,
    ST_IDLE       = 4'd9,
    ST_FAIL       = 4'd10,
    ST_TAPS       = 4'd11
  } state_t;

  typedef enum logic [3:0] {
    CAUSE_NONE            = 4'd0,
    CAUSE_OFFSET_RANGE    = 4'd1,
    CAUSE_HYBRID_RANGE    = 4'd2,
    CAUSE_NO_BACK_CHANNEL = 4'd3,
    CAUSE_NO_PHASE        = 4'd4,
    CAUSE_OFFSET_TIMEOUT  = 4'd5,
    CAUSE_HYBRID_TIMEOUT  = 4'd6,
    CAUSE_TRAIN_TIMEOUT   = 4'd7
  } cause_t;

  // reset values from the model at tt (make model-params)
  localparam logic [2:0] POST_TAPS_RESET = 3'd2;
  localparam logic [5:0] ECHO_LAG_RESET  = 6'd9;

  localparam logic [15:0] TIMEOUT_OFFSET_RESET    = 16'd2048;
  localparam logic [15:0] TIMEOUT_HYBRID_RESET    = 16'd4096;
  localparam logic [15:0] TIMEOUT_WAIT_BACK_RESET = 16'd8192;
  localparam logic [15:0] TIMEOUT_TRAIN_RESET     = 16'd2048;
  localparam logic [15:0] TIMEOUT_TAPS_RESET      = 16'd2048;

  localparam logic [2:0] POST_TAPS_MAX = 3'd6;
  localparam logic [4:0] HYB_MID       = 5'd16;

  // sequencer word counts
  localparam int BIAS_WORDS       = 64;
  localparam int CLOCK_STOP_WORDS = 32;
  localparam int CLOCK_RUN_WORDS  = 16;
  localparam int STAGE_WORDS      = 4;
  localparam int SETTLE_WORDS     = 2;
  localparam int OFFSET_WORDS     = 16;
  localparam int HYBRID_WORDS     = 64;
  localparam int REVERSALS        = 4;
  localparam int DITHER_STEPS     = 8;
  localparam int DWELL_WORDS      = 32;
  localparam int DISCARD_WORDS    = 4;
  localparam int MEASURE_WORDS    = 32;

  // checker flush after a phase change, in words
  localparam int FLUSH_WORDS = 2;

  // PRBS7 checker and PRBS15 descrambler
  localparam int LOCK_BITS       = 32;
  localparam int WINDOW_BITS     = 32;
  localparam int WINDOW_ERRORS   = 4;
  localparam int RUN_LIMIT       = 7;
  localparam int SCRAMBLE_CHECK  = 28;

  // scrambler bits 49 to 63 of the far end's PRBS15, newest in bit 0: the
  // register just before the stream's first frame bit
  localparam logic [14:0] SCRAMBLE_ORIGIN = 15'h00f0;

  // report frames of the forward eye
  localparam logic [15:0] FRAME_MARKER        = 16'hf628;
  localparam logic [23:0] FRAME_CRC_POLY      = 24'h864cfb;
  localparam logic [23:0] FRAME_CRC_INIT      = 24'hb704ce;
  localparam int          FRAME_CHECKED_BITS  = 40;
  localparam int          FRAMES              = 48;
  localparam int          MARKER_TOLERANCE    = 2;
  localparam int          NO_ORIGIN_WORDS     = 64;
  localparam int          PAYLOAD_DELAY_WORDS = 4;
  localparam int          TAP_FRAMES          = 4;
  localparam int          TAP_GAIN_SUM        = 8;

  function automatic logic [2:0] count_ones(input logic [3:0] bits);
    count_ones = 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
  endfunction

  function automatic logic [3:0] count_ones8(input logic [7:0] bits);
    count_ones8 = 4'(count_ones(bits[3:0])) + 4'(count_ones(bits[7:4]));
  endfunction

  // sign and magnitude to two's complement and back
  function automatic logic signed [6:0] offset_value(input logic [5:0] code);
    offset_value = code[5] ? -$signed({2'b00, code[4:0]}) : $signed({2'b00, code[4:0]});
  endfunction

  function automatic logic [5:0] offset_code(input logic signed [6:0] value);
    offset_code = {value < 0, 5'(value < 0 ? -value : value)};
  endfunction

  // centre of the longest circular run of ones, ties to the lowest start
  function automatic logic [2:0] run_centre(input logic [7:0] mask);
    logic [3:0] best_length, length;
    logic [2:0] best_start;
    best_length = 4'd0;
    best_start  = 3'd0;
    for (int start = 0; start < 8; start++) begin
      length = 4'd0;
      for (int offset = 0; offset < 8; offset++)
        if (length == 4'(offset) && mask[(start + offset) % 8])
          length = 4'(offset + 1);
      if (length > best_length) begin
        best_length = length;
        best_start  = 3'(start);
      end
    end
    run_centre = best_start + 3'((best_length - 4'd1) >> 1);
  endfunction

endpackage
