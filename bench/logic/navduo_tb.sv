`timescale 1ps/1ps

module navduo_tb;
  localparam int HALF_2G = 250;
  localparam int SLICER_SKEW = 45;
  localparam int DECISION_MIN = 150;
  localparam int DECISION_SPREAD = 40;

  logic clk_2g = 1'b0;
  logic clk_word = 1'b0;
  logic rst_n = 1'b0;
  logic reg_we = 1'b0;
  logic [7:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] tx_word = '0;
  logic bc_dec = 1'b0;

  wire [31:0] reg_rdata;
  wire [3:0] rx_word;
  wire rx_valid;
  wire [7:0] d2g;
  wire [3:0] en_fc;
  wire en_ck;
  wire en_bc;
  wire [2:0] post_taps;
  wire [4:0] hyb_code;
  wire [5:0] ofs_code;
  wire [2:0] phase_sel;
  wire [3:0] state;

  navduo_logic dut (.*);

  // decisions of the coming word, written once a word by the test
  logic [3:0] dec_next = '0;
  logic [3:0] dec_word = '0;

  // forward bits as d2g carried them, UI 0 in bit 0
  logic [31:0] fwd_acc = '0;
  logic [31:0] fwd_word = '0;
  logic word_ready = 1'b0;
  int cycle = 0;
  int decision_time = 0;
  integer decision_seed = 11;

  // the logic's word-side decisions, for the test's check of their slots
  wire [3:0] captured = dut.decisions;

  // phase that the slicer uses from the coming word edge
  wire [2:0] phase_next = dut.sequencer.phase_n;

  wire [31:0] outputs = {state, en_fc, en_ck, en_bc, post_taps, hyb_code, ofs_code, phase_sel,
                         rx_valid, rx_word};

  initial begin
    #(HALF_2G);
    forever begin
      clk_2g = 1'b1;
      #(HALF_2G);
      clk_2g = 1'b0;
      #(HALF_2G);
    end
  end

  initial begin
    #(HALF_2G);
    forever begin
      clk_word = 1'b1;
      #(4 * HALF_2G);
      clk_word = 1'b0;
      #(4 * HALF_2G);
    end
  end

  // The slicer clock trails clk_2g by phmux less the logic's clock tree
  // (about 45 ps at ss), and a decision takes 150 to 190 ps from it
  // depending on the input, so each decision gets its own seeded delay.
  always @(posedge clk_2g) begin
    if (cycle == 0)
      dec_word = dec_next;
    decision_time = (125 * phase_sel + 1) / 2 + SLICER_SKEW + DECISION_MIN
                    + $unsigned($random(decision_seed)) % (DECISION_SPREAD + 1);
    bc_dec <= #(decision_time) dec_word[cycle];
  end

  // the test runs a word at word_ready, after the word's last byte and before the next word edge
  always @(negedge clk_2g) begin
    fwd_acc[8 * cycle +: 8] = d2g;
    if (cycle == 3) begin
      fwd_word = fwd_acc;
      word_ready <= #(HALF_2G / 5) 1'b1;
      word_ready <= #(2 * HALF_2G / 5) 1'b0;
    end
    cycle = (cycle + 1) % 4;
  end
endmodule
