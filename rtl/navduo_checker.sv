`timescale 1ps/1ps

module navduo_checker
  import navduo_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  bits,
  input  logic        restart,
  input  logic        clear_errors,
  output logic [3:0]  matched,
  output logic        lock,
  output logic [15:0] errors
);

  // x^7 + x^6 + 1, bit n is bit n-6 xor bit n-7
  // window is one-hot, bit k set at the k-th prediction of the block,
  // because four binary increments in a row were too slow for the word clock
  logic        seeding,      seeding_n;
  logic [2:0]  seed_count,   seed_count_n;
  logic [6:0]  lfsr,         lfsr_n;
  logic        last_bit,     last_bit_n;
  logic [3:0]  run_length,   run_length_n;
  logic [WINDOW_BITS-1:0] window, window_n;
  logic [2:0]  window_errs,  window_errs_n;
  logic [5:0]  good,         good_n;
  logic [2:0]  new_errors;
  logic [2:0]  new_errors_q;
  logic        predicted;
  logic        long_run;

  always_comb begin
    seeding_n     = seeding;
    seed_count_n  = seed_count;
    lfsr_n        = lfsr;
    last_bit_n    = last_bit;
    run_length_n  = run_length;
    window_n      = window;
    window_errs_n = window_errs;
    good_n        = good;
    new_errors    = 3'd0;
    matched       = 4'd0;
    predicted     = 1'b0;
    long_run      = 1'b0;

    if (restart) begin
      seeding_n    = 1'b1;
      seed_count_n = 3'd0;
      run_length_n = 4'd0;
      good_n       = 6'd0;
    end else begin
      for (int j = 0; j < 4; j++) begin

        // runs of equal bits
        if (run_length_n != 4'd0 && bits[j] == last_bit_n)
          run_length_n = (run_length_n > 4'(RUN_LIMIT)) ? run_length_n : run_length_n + 4'd1;
        else
          run_length_n = 4'd1;
        last_bit_n = bits[j];
        long_run   = run_length_n > 4'(RUN_LIMIT);

        if (seeding_n) begin
          lfsr_n = {lfsr_n[5:0], bits[j]};
          if (seed_count_n != 3'd7)
            seed_count_n = seed_count_n + 3'd1;
          if (long_run) begin
            seed_count_n = 3'd0;
          end else if (seed_count_n == 3'd7 && lfsr_n != 7'd0) begin
            seeding_n     = 1'b0;
            window_n      = WINDOW_BITS'(1);
            window_errs_n = 3'd0;
            good_n        = 6'd0;
          end
        end else begin
          predicted = lfsr_n[6] ^ lfsr_n[5];
          lfsr_n    = {lfsr_n[5:0], predicted};
          if (bits[j] == predicted) begin
            matched[j] = 1'b1;
            if (good_n != 6'(LOCK_BITS))
              good_n = good_n + 6'd1;
          end else begin
            if (good_n == 6'(LOCK_BITS))
              new_errors = new_errors + 3'd1;
            good_n        = 6'd0;
            window_errs_n = window_errs_n + 3'd1;
          end
          if (window_errs_n == 3'(WINDOW_ERRORS) || long_run) begin
            seeding_n    = 1'b1;
            seed_count_n = 3'd0;
            good_n       = 6'd0;
          end else if (window_n[WINDOW_BITS - 1]) begin
            window_n      = WINDOW_BITS'(1);
            window_errs_n = 3'd0;
          end else begin
            window_n = window_n << 1;
          end
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      seeding     <= 1'b1;
      seed_count  <= 3'd0;
      lfsr        <= 7'd0;
      last_bit    <= 1'b0;
      run_length  <= 4'd0;
      window      <= WINDOW_BITS'(1);
      window_errs <= 3'd0;
      good        <= 6'd0;
    end else begin
      seeding     <= seeding_n;
      seed_count  <= seed_count_n;
      lfsr        <= lfsr_n;
      last_bit    <= last_bit_n;
      run_length  <= run_length_n;
      window      <= window_n;
      window_errs <= window_errs_n;
      good        <= good_n;
    end

  // errors seen while locked, saturating; counted a word late, which keeps
  // the bit-serial check and the counter's carry in separate word clocks
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      new_errors_q <= 3'd0;
      errors       <= 16'd0;
    end else begin
      new_errors_q <= new_errors;
      if (clear_errors)
        errors <= 16'd0;
      else if (new_errors_q != 3'd0)
        errors <= ({1'b0, errors} + 17'(new_errors_q) > 17'hffff) ? 16'hffff : errors + 16'(new_errors_q);
    end

  assign lock = !seeding && good == 6'(LOCK_BITS);

endmodule
