`timescale 1ps/1ps

module navduo_taps
  import navduo_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic [2:0] register_taps,
  input  logic       decided,
  input  logic       reporting,
  input  logic       boundary,
  input  logic [5:0] boundary_frame,
  input  logic       frame_good,
  input  logic [7:0] frame_figure,
  output logic [2:0] tap,
  output logic       done,
  output logic       failed,
  output logic [2:0] chosen
);

  localparam int TAP_COUNT = 7;
  localparam logic [3:0] NONE = 4'hf;

  logic [9:0]  sums      [TAP_COUNT];
  logic [9:0]  sums_n    [TAP_COUNT];
  logic [2:0]  counts    [TAP_COUNT];
  logic [2:0]  counts_n  [TAP_COUNT];
  logic [3:0]  in_flight, in_flight_n;
  logic [3:0]  reported,  reported_n;
  logic        running,   running_n;
  logic [2:0]  tap_n;
  logic        changed;
  logic [2:0]  next_tap;
  logic        next_found;
  logic        enough;
  logic        all_measured;
  logic        complete_n;
  logic [1:0]  stage;
  logic [2:0]  scan;
  logic [2:0]  best;
  logic [9:0]  best_sum;

  localparam logic [1:0] WAITING  = 2'd0;
  localparam logic [1:0] SCANNING = 2'd1;
  localparam logic [1:0] DECIDING = 2'd2;
  localparam logic [1:0] DECIDED  = 2'd3;

  // A tap set at a boundary reaches the far end a few words into the window
  // that the next frame reports, so that frame is the straddled one. The
  // window of each frame is labelled with the tap that held through it.
  always_comb begin
    for (int t = 0; t < TAP_COUNT; t++) begin
      sums_n[t]   = sums[t];
      counts_n[t] = counts[t];
    end
    in_flight_n = in_flight;
    reported_n  = reported;
    running_n   = running;
    tap_n       = tap;
    changed     = 1'b0;
    next_tap    = 3'd0;
    next_found  = 1'b0;

    if (boundary && reported != NONE && frame_good && counts[reported[2:0]] != 3'(TAP_FRAMES)) begin
      sums_n[reported[2:0]]   = sums[reported[2:0]] + 10'(frame_figure);
      counts_n[reported[2:0]] = counts[reported[2:0]] + 3'd1;
    end

    // the frame in flight is taken as good; the taps after this one come first
    for (int step = TAP_COUNT - 1; step >= 1; step--) begin
      if (3'(counts_n[(32'(tap) + step) % TAP_COUNT]) + 3'(in_flight == 4'((32'(tap) + step) % TAP_COUNT))
          < 3'(TAP_FRAMES)) begin
        next_tap   = 3'((32'(tap) + step) % TAP_COUNT);
        next_found = 1'b1;
      end
    end
    enough = counts_n[tap] + 3'(in_flight == {1'b0, tap}) >= 3'(TAP_FRAMES);

    if (boundary) begin
      if (!running) begin
        running_n = 1'b1;
        tap_n     = 3'd0;
        changed   = 1'b1;
      end else if (enough && next_found) begin
        tap_n   = next_tap;
        changed = 1'b1;
      end
      reported_n  = in_flight;
      in_flight_n = changed ? NONE : {1'b0, tap};
    end

    if (!active) begin
      for (int t = 0; t < TAP_COUNT; t++) begin
        sums_n[t]   = 10'd0;
        counts_n[t] = 3'd0;
      end
      in_flight_n = NONE;
      reported_n  = NONE;
      running_n   = 1'b0;
      tap_n       = register_taps;
    end
  end

  always_comb begin
    all_measured = 1'b1;
    complete_n   = 1'b1;
    for (int t = 0; t < TAP_COUNT; t++) begin
      if (counts[t] != 3'(TAP_FRAMES))
        all_measured = 1'b0;
      if (counts_n[t] != 3'(TAP_FRAMES))
        complete_n = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int t = 0; t < TAP_COUNT; t++) begin
        sums[t]   <= 10'd0;
        counts[t] <= 3'd0;
      end
      in_flight <= NONE;
      reported  <= NONE;
      running   <= 1'b0;
      tap       <= 3'd0;
      failed    <= 1'b0;
    end else begin
      for (int t = 0; t < TAP_COUNT; t++) begin
        sums[t]   <= sums_n[t];
        counts[t] <= counts_n[t];
      end
      in_flight <= in_flight_n;
      reported  <= reported_n;
      running   <= running_n;
      tap       <= tap_n;
      failed    <= active && ((decided && !reporting)
                              || (boundary && boundary_frame == 6'(FRAMES) && !complete_n));
    end

  // The largest sum is found one tap a word, because a compare chain over
  // all seven missed the word clock by 1 ns at the slow corner. Ties go to
  // the lower tap, and the winner must beat the register value's sum by two
  // steps of the mean.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage    <= WAITING;
      scan     <= 3'd0;
      best     <= 3'd0;
      best_sum <= 10'd0;
      chosen   <= 3'd0;
      done     <= 1'b0;
    end else if (!active) begin
      stage <= WAITING;
      scan  <= 3'd0;
      done  <= 1'b0;
    end else begin
      case (stage)
        WAITING:
          if (running && all_measured) begin
            best     <= 3'd0;
            best_sum <= sums[0];
            scan     <= 3'd1;
            stage    <= SCANNING;
          end
        SCANNING: begin
          if (sums[scan] > best_sum) begin
            best     <= scan;
            best_sum <= sums[scan];
          end
          if (scan == 3'(TAP_COUNT - 1))
            stage <= DECIDING;
          else
            scan <= scan + 3'd1;
        end
        DECIDING: begin
          chosen <= {1'b0, best_sum} >= {1'b0, sums[register_taps]} + 11'(TAP_GAIN_SUM) ? best : register_taps;
          stage  <= DECIDED;
        end
        default:
          done <= 1'b1;
      endcase
    end

endmodule
