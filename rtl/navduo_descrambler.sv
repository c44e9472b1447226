`timescale 1ps/1ps

module navduo_descrambler
  import navduo_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] bits,
  input  logic       enable,
  input  logic       arm,
  input  logic       checker_lock,
  output logic [3:0] plain,
  output logic [3:0] plain_valid,
  output logic [3:0] origin
);

  typedef enum logic [1:0] {
    WAIT  = 2'd0,
    SEED  = 2'd1,
    CHECK = 2'd2,
    SYNC  = 2'd3
  } mode_t;

  // x^15 + x^14 + 1, bit n is bit n-14 xor bit n-15
  // count is one-hot, bit k set after k steps, because four binary
  // increments in a row were too slow for the word clock
  mode_t       mode,      mode_n;
  logic        seen_lock, seen_lock_n;
  logic [SCRAMBLE_CHECK:0] count, count_n;
  logic [14:0] lfsr,      lfsr_n;
  logic [14:0] recent,    recent_n;
  logic        missed,    missed_n;
  logic [3:0]  plain_n;
  logic [3:0]  valid_n;
  logic [3:0]  origin_n;
  logic        predicted;

  always_comb begin
    mode_n      = mode;
    seen_lock_n = seen_lock;
    count_n     = count;
    lfsr_n      = lfsr;
    recent_n    = recent;
    missed_n    = missed;
    plain_n     = 4'd0;
    valid_n     = 4'd0;
    origin_n    = 4'd0;
    predicted   = 1'b0;

    // the scrambled stream follows the far end's PRBS7, so seeding waits
    // until the PRBS7 checker has held lock past a flush and then lost it
    if (!enable) begin
      mode_n      = WAIT;
      seen_lock_n = 1'b0;
    end else if (checker_lock && arm) begin
      seen_lock_n = 1'b1;
      if (mode_n != SYNC)
        mode_n = WAIT;
    end else if (mode_n == WAIT && seen_lock_n && !checker_lock) begin
      mode_n  = SEED;
      count_n = (SCRAMBLE_CHECK + 1)'(1);
    end

    for (int j = 0; j < 4; j++) begin
      recent_n = {recent_n[13:0], bits[j]};
      case (mode_n)
        SEED: begin
          if (!count_n[15])
            count_n = count_n << 1;
          if (count_n[15]) begin
            mode_n   = CHECK;
            lfsr_n   = recent_n;
            count_n  = (SCRAMBLE_CHECK + 1)'(1);
            missed_n = 1'b0;
          end
        end

        // One miss is forgiven, so a bit error after a good seed costs
        // nothing. A second miss reseeds from the last 15 bits received,
        // which leaves a bit error inside the seed behind within 15 bits.
        CHECK: begin
          predicted = lfsr_n[14] ^ lfsr_n[13];
          lfsr_n    = {lfsr_n[13:0], predicted};
          if (bits[j] != predicted && missed_n) begin
            lfsr_n   = recent_n;
            count_n  = (SCRAMBLE_CHECK + 1)'(1);
            missed_n = 1'b0;
          end else begin
            if (bits[j] != predicted)
              missed_n = 1'b1;
            count_n = count_n << 1;
            // an all-zero register would pass any run of zeros and never leave it
            if (count_n[SCRAMBLE_CHECK] && lfsr_n == 15'd0) begin
              lfsr_n   = recent_n;
              count_n  = (SCRAMBLE_CHECK + 1)'(1);
              missed_n = 1'b0;
            end else if (count_n[SCRAMBLE_CHECK]) begin
              mode_n = SYNC;
            end
          end
        end

        // the register holds the scrambler's bits before the stream's
        // first frame bit exactly once in the scrambler's period
        SYNC: begin
          origin_n[j] = lfsr_n == SCRAMBLE_ORIGIN;
          predicted   = lfsr_n[14] ^ lfsr_n[13];
          lfsr_n      = {lfsr_n[13:0], predicted};
          plain_n[j]  = bits[j] ^ predicted;
          valid_n[j]  = 1'b1;
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode        <= WAIT;
      seen_lock   <= 1'b0;
      count       <= (SCRAMBLE_CHECK + 1)'(1);
      lfsr        <= 15'd0;
      recent      <= 15'd0;
      missed      <= 1'b0;
      plain       <= 4'd0;
      plain_valid <= 4'd0;
      origin      <= 4'd0;
    end else begin
      mode        <= mode_n;
      seen_lock   <= seen_lock_n;
      count       <= count_n;
      lfsr        <= lfsr_n;
      recent      <= recent_n;
      missed      <= missed_n;
      plain       <= plain_n;
      plain_valid <= valid_n;
      origin      <= origin_n;
    end

endmodule
