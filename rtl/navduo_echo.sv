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
  logic [6:0]   base;
  logic [31:0]  segment;
  logic [3:0]   ones;

  // decision j of the word in hand was sampled in 2 GHz cycle 4k-6+j, while
  // tx_bits (word k) starts at UI 32k+8, so the window of decision j starts
  // at history bit 65 + 8j + phase_sel - echo_lag
  always_comb begin
    base    = 7'd65 + 7'(phase_sel) - 7'(echo_lag);
    segment = 32'(history >> base);
    term    = 6'sd0;
    ones    = 4'd0;
    for (int j = 0; j < 4; j++) begin
      ones = count_ones8(segment[8 * j +: 8]);
      if (decisions[j])
        term = term + $signed(6'(ones)) - 6'sd4;
      else
        term = term - $signed(6'(ones)) + 6'sd4;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      history <= '0;
    else
      history <= {tx_bits, history[127:32]};

endmodule
