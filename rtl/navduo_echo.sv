`timescale 1ps/1ps

module navduo_echo
  import navduo_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic [31:0]       tx_bits,
  input  logic [3:0]        decisions,
  input  logic [2:0]        phase_sel,
  input  logic [5:0]        echo_lag,
  output logic signed [5:0] term
);

  // the four words sent before tx_bits, in UI order from bit 0
  logic [127:0] history;
  logic [127:0] history_n;
  logic [6:0]   base;
  logic [31:0]  segment_n;
  logic [3:0]   ones [4];

  // decision j of the word in hand was sampled in 2 GHz cycle 4k-6+j, while
  // tx_bits (word k) starts at UI 32k+8, so the window of decision j starts
  // at history bit 65 + 8j + phase_sel - echo_lag
  assign history_n = {tx_bits, history[127:32]};
  assign base      = 7'd65 + 7'(phase_sel) - 7'(echo_lag);
  assign segment_n = 32'(history_n >> base);

  // The window's bit counts are taken from the next history and registered
  // with it, to keep the shifter out of the sequencer's word-clock path. A
  // new phase_sel or echo_lag therefore reaches the counts one word late.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      for (int j = 0; j < 4; j++)
        ones[j] <= 4'd0;
    end else begin
      history <= history_n;
      for (int j = 0; j < 4; j++)
        ones[j] <= count_ones8(segment_n[8 * j +: 8]);
    end

  always_comb begin
    term = 6'sd0;
    for (int j = 0; j < 4; j++)
      if (decisions[j])
        term = term + $signed(6'(ones[j])) - 6'sd4;
      else
        term = term - $signed(6'(ones[j])) + 6'sd4;
  end

endmodule
