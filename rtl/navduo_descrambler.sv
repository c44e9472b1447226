`timescale 1ps/1ps

module navduo_descrambler
  import navduo_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] bits,
  input  logic       enable,
  input  logic       checker_lock,
  output logic [3:0] rx_word,
  output logic       rx_valid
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
  logic [32:0] count,     count_n;
  logic [14:0] lfsr,      lfsr_n;
  logic [3:0]  word_n;
  logic        predicted;

  always_comb begin
    mode_n      = mode;
    seen_lock_n = seen_lock;
    count_n     = count;
    lfsr_n      = lfsr;
    word_n      = bits;
    predicted   = 1'b0;

    // the far end's scrambled payload follows its PRBS7, so seeding waits
    // until the PRBS7 checker has held lock and then lost it
    if (!enable) begin
      mode_n      = WAIT;
      seen_lock_n = 1'b0;
    end else if (checker_lock) begin
      seen_lock_n = 1'b1;
      if (mode_n != SYNC)
        mode_n = WAIT;
    end else if (mode_n == WAIT && seen_lock_n) begin
      mode_n  = SEED;
      count_n = 33'd1;
    end

    if (mode_n != WAIT)
      for (int j = 0; j < 4; j++) begin
        case (mode_n)
          SEED: begin
            lfsr_n = {lfsr_n[13:0], bits[j]};
            if (!count_n[15])
              count_n = count_n << 1;
            if (count_n[15] && lfsr_n != 15'd0) begin
              mode_n  = CHECK;
              count_n = 33'd1;
            end
          end
          CHECK: begin
            predicted = lfsr_n[14] ^ lfsr_n[13];
            lfsr_n    = {lfsr_n[13:0], predicted};
            if (bits[j] != predicted) begin
              mode_n  = SEED;
              count_n = 33'd1;
            end else begin
              count_n = count_n << 1;
              if (count_n[SCRAMBLE_CHECK])
                mode_n = SYNC;
            end
          end
          SYNC: begin
            predicted = lfsr_n[14] ^ lfsr_n[13];
            lfsr_n    = {lfsr_n[13:0], predicted};
            word_n[j] = bits[j] ^ predicted;
          end
          default: ;
        endcase
      end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode      <= WAIT;
      seen_lock <= 1'b0;
      count     <= 33'd1;
      lfsr      <= 15'd0;
      rx_word   <= 4'd0;
      rx_valid  <= 1'b0;
    end else begin
      mode      <= mode_n;
      seen_lock <= seen_lock_n;
      count     <= count_n;
      lfsr      <= lfsr_n;
      rx_word   <= word_n;
      rx_valid  <= enable && mode == SYNC;
    end

endmodule
