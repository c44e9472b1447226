`timescale 1ps/1ps

module navduo_logic
  import navduo_pkg::*;
(
  input  logic        clk_2g,
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  input  logic [31:0] tx_word,
  output logic [3:0]  rx_word,
  output logic        rx_valid,
  output logic [7:0]  d2g,
  input  logic        bc_dec,
  output logic [3:0]  en_fc,
  output logic        en_ck,
  output logic        en_bc,
  output logic [2:0]  post_taps,
  output logic [4:0]  hyb_code,
  output logic [5:0]  ofs_code,
  output logic [2:0]  phase_sel,
  output logic [3:0]  state
);

  logic               rst_word_n;
  logic               rst_2g_n;
  logic               word_toggle;
  logic [31:0]        prbs_word;
  logic [31:0]        tx_next;
  logic [31:0]        tx_bits;
  logic [3:0]         fast_decisions;
  logic [3:0]         decisions;
  logic [3:0]         matched;
  logic               back_lock;
  logic [15:0]        errors;
  logic               checker_restart;
  logic signed [5:0]  echo_term;
  logic               payload_on;
  logic               linked;
  logic               receiving;
  logic               adapting;
  logic [3:0]         plain;
  logic [3:0]         plain_valid;
  logic [3:0]         origin;
  logic               decided;
  logic               reporting;
  logic               boundary;
  logic [5:0]         boundary_frame;
  logic               frame_good;
  logic [7:0]         frame_figure;
  logic [2:0]         taps_tap;
  logic               taps_done;
  logic               taps_failed;
  logic [2:0]         taps_chosen;
  logic               adapt;
  logic               adapt_failed;
  logic [2:0]         register_taps;
  logic [15:0]        timeout_taps;

  logic               start;
  logic               restart;
  logic               idle_request;
  logic               payload_select;
  logic [5:0]         echo_lag;
  logic               hyb_override;
  logic [4:0]         hyb_value;
  logic               ofs_override;
  logic [5:0]         ofs_value;
  logic               phase_override;
  logic [2:0]         phase_value;
  logic               clear_errors;
  logic [15:0]        timeout_offset;
  logic [15:0]        timeout_hybrid;
  logic [15:0]        timeout_wait_back;
  logic [15:0]        timeout_train;
  logic [3:0]         cause;
  logic [3:0]         fail_state;
  logic [7:0]         pass_mask;

  navduo_reset_sync word_reset (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));
  navduo_reset_sync fast_reset (.clk(clk_2g),   .rst_n, .rst_sync_n(rst_2g_n));

  // forward word and the word-edge toggle for the 2 GHz side

  navduo_prbs31 prbs31 (.clk(clk_word), .rst_n(rst_word_n), .word(prbs_word));

  assign linked     = state_t'(state) == ST_RUN || state_t'(state) == ST_IDLE;
  assign adapting   = state_t'(state) == ST_TAPS;
  assign receiving  = linked || adapting;
  assign payload_on = payload_select && linked;
  assign tx_next    = payload_on ? tx_word : prbs_word;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      word_toggle <= 1'b0;
      tx_bits     <= 32'd0;
      decisions   <= 4'd0;
    end else begin
      word_toggle <= !word_toggle;
      tx_bits     <= tx_next;
      decisions   <= fast_decisions;
    end

  navduo_fast fast (
    .clk_2g,
    .rst_n(rst_2g_n),
    .word_toggle,
    .tx_next,
    .phase_sel,
    .bc_dec,
    .d2g,
    .decisions(fast_decisions)
  );

  // back channel

  navduo_checker prbs7_checker (
    .clk(clk_word),
    .rst_n(rst_word_n),
    .bits(decisions),
    .restart(checker_restart),
    .clear_errors,
    .matched,
    .lock(back_lock),
    .errors
  );

  // one descrambler stays in step from the zeros through TAPS into RUN
  navduo_descrambler descrambler (
    .clk(clk_word),
    .rst_n(rst_word_n),
    .bits(decisions),
    .enable(receiving),
    .arm(!checker_restart),
    .checker_lock(back_lock),
    .plain,
    .plain_valid,
    .origin
  );

  navduo_frames frames (
    .clk(clk_word),
    .rst_n(rst_word_n),
    .enable(receiving),
    .plain,
    .plain_valid,
    .origin,
    .decided,
    .reporting,
    .boundary,
    .boundary_frame,
    .frame_good,
    .frame_figure,
    .rx_word,
    .rx_valid
  );

  navduo_taps taps (
    .clk(clk_word),
    .rst_n(rst_word_n),
    .active(adapting),
    .register_taps,
    .decided,
    .reporting,
    .boundary,
    .boundary_frame,
    .frame_good,
    .frame_figure,
    .tap(taps_tap),
    .done(taps_done),
    .failed(taps_failed),
    .chosen(taps_chosen)
  );

  navduo_echo echo (
    .clk(clk_word),
    .rst_n(rst_word_n),
    .tx_bits,
    .decisions,
    .phase_sel,
    .echo_lag,
    .term(echo_term)
  );

  navduo_sequencer sequencer (
    .clk(clk_word),
    .rst_n(rst_word_n),
    .start,
    .restart,
    .idle_request,
    .hyb_override,
    .hyb_value,
    .ofs_override,
    .ofs_value,
    .phase_override,
    .phase_value,
    .timeout_offset,
    .timeout_hybrid,
    .timeout_wait_back,
    .timeout_train,
    .timeout_taps,
    .adapt,
    .register_taps,
    .taps_tap,
    .taps_done,
    .taps_failed,
    .taps_chosen,
    .decisions,
    .matched,
    .back_lock,
    .echo_term,
    .state,
    .cause,
    .fail_state,
    .pass_mask,
    .en_fc,
    .en_ck,
    .en_bc,
    .hyb_code,
    .ofs_code,
    .phase_sel,
    .post_taps,
    .adapt_failed,
    .checker_restart
  );

  navduo_regs regs (
    .clk(clk_word),
    .rst_n(rst_word_n),
    .reg_we,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .state,
    .cause,
    .fail_state,
    .back_lock,
    .rx_valid,
    .pass_mask,
    .hyb_code,
    .ofs_code,
    .phase_sel,
    .post_taps,
    .adapt_failed,
    .errors,
    .start,
    .restart,
    .idle_request,
    .payload_select,
    .adapt,
    .echo_lag,
    .hyb_override,
    .hyb_value,
    .ofs_override,
    .ofs_value,
    .phase_override,
    .phase_value,
    .register_taps,
    .clear_errors,
    .timeout_offset,
    .timeout_hybrid,
    .timeout_wait_back,
    .timeout_train,
    .timeout_taps
  );

endmodule
