`timescale 1ps/1ps

module navduo_sequencer
  import navduo_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              restart,
  input  logic              idle_request,
  input  logic              hyb_override,
  input  logic [4:0]        hyb_value,
  input  logic              ofs_override,
  input  logic [5:0]        ofs_value,
  input  logic              phase_override,
  input  logic [2:0]        phase_value,
  input  logic [15:0]       timeout_offset,
  input  logic [15:0]       timeout_hybrid,
  input  logic [15:0]       timeout_wait_back,
  input  logic [15:0]       timeout_train,
  input  logic [15:0]       timeout_taps,
  input  logic              adapt,
  input  logic [2:0]        register_taps,
  input  logic [2:0]        taps_tap,
  input  logic              taps_done,
  input  logic              taps_failed,
  input  logic [2:0]        taps_chosen,
  input  logic [3:0]        decisions,
  input  logic [3:0]        matched,
  input  logic              back_lock,
  input  logic signed [5:0] echo_term,
  output logic [3:0]        state,
  output logic [3:0]        cause,
  output logic [3:0]        fail_state,
  output logic [7:0]        pass_mask,
  output logic [3:0]        en_fc,
  output logic              en_ck,
  output logic              en_bc,
  output logic [4:0]        hyb_code,
  output logic [5:0]        ofs_code,
  output logic [2:0]        phase_sel,
  output logic [2:0]        post_taps,
  output logic              adapt_failed,
  output logic              checker_restart
);

  state_t             state_n;
  logic [3:0]         cause_n;
  logic [3:0]         fail_state_n;
  logic [15:0]        state_words, words_n;
  logic [15:0]        timeout;
  logic [3:0]         timeout_cause;
  logic               timed_out;
  logic [6:0]         step_words, step_n;
  logic signed [11:0] accum, accum_n;
  logic signed [11:0] addend;
  logic signed [11:0] sum;
  logic               last_up, last_up_n;
  logic               stepped, stepped_n;
  logic [2:0]         reversals, reversals_n;
  logic [3:0]         dither_steps, dither_steps_n;
  logic signed [9:0]  code_sum, code_sum_n;
  logic signed [6:0]  mean;
  logic [3:0]         train_index, train_index_n;
  logic [7:0]         pass_mask_n;
  logic [1:0]         flush, flush_n;
  logic [3:0]         en_fc_n;
  logic               en_ck_n;
  logic               en_bc_n;
  logic [4:0]         hyb_n;
  logic [5:0]         ofs_n;
  logic [2:0]         phase_n;
  logic               adapted, adapted_n;
  logic [2:0]         adapted_tap, adapted_tap_n;
  logic               adapt_failed_n;
  logic [2:0]         post_n;
  state_t             linked_state;
  logic               enter;
  logic               step_taken;
  logic               step_up;
  logic               forward_on;
  logic signed [6:0]  offset_now;
  logic signed [6:0]  offset_up;
  logic signed [6:0]  offset_down;
  logic signed [9:0]  code_up;
  logic signed [9:0]  code_down;
  logic signed [9:0]  code_sum_up;
  logic signed [9:0]  code_sum_down;
  logic signed [6:0]  mean_up;
  logic signed [6:0]  mean_down;

  // time-out, fail cause and accumulator input of the state
  always_comb begin
    timeout       = 16'hffff;
    timeout_cause = CAUSE_NONE;
    addend        = 12'sd0;
    case (state_t'(state))
      ST_OFFSET: begin
        timeout       = timeout_offset;
        timeout_cause = CAUSE_OFFSET_TIMEOUT;
        addend        = $signed({9'd0, count_ones(decisions)}) - 12'sd2;
      end
      ST_HYBRID: begin
        timeout       = timeout_hybrid;
        timeout_cause = CAUSE_HYBRID_TIMEOUT;
        addend        = $signed({{6{echo_term[5]}}, echo_term});
      end
      ST_WAIT_BACK: begin
        timeout       = timeout_wait_back;
        timeout_cause = CAUSE_NO_BACK_CHANNEL;
      end
      ST_TRAIN: begin
        timeout       = timeout_train;
        timeout_cause = CAUSE_TRAIN_TIMEOUT;
      end
      default: ;
    endcase
  end

  assign sum         = accum + addend;
  assign timed_out   = timeout_cause != CAUSE_NONE && {1'b0, state_words} + 17'd1 >= {1'b0, timeout};
  assign offset_now  = offset_value(ofs_code);
  assign offset_up   = offset_now + 7'sd1;
  assign offset_down = offset_now - 7'sd1;

  // Both outcomes of a step, and the calibration means that follow them,
  // come from registers alone, so the accumulator's sign only selects
  // between them within the word clock.
  always_comb begin
    if (state_t'(state) == ST_OFFSET) begin
      code_up   = $signed({{3{offset_up[6]}}, offset_up});
      code_down = $signed({{3{offset_down[6]}}, offset_down});
    end else begin
      code_up   = $signed({5'd0, 5'(hyb_code + 5'd1)});
      code_down = $signed({5'd0, 5'(hyb_code - 5'd1)});
    end
    code_sum_up   = code_sum + code_up;
    code_sum_down = code_sum + code_down;
    mean_up       = 7'((code_sum_up + 10'sd4) >>> 3);
    mean_down     = 7'((code_sum_down + 10'sd4) >>> 3);
  end

  always_comb begin
    state_n        = state_t'(state);
    cause_n        = cause;
    fail_state_n   = fail_state;
    step_n         = step_words + 7'd1;
    accum_n        = accum;
    last_up_n      = last_up;
    stepped_n      = stepped;
    reversals_n    = reversals;
    dither_steps_n = dither_steps;
    code_sum_n     = code_sum;
    mean           = 7'sd0;
    train_index_n  = train_index;
    pass_mask_n    = pass_mask;
    hyb_n          = hyb_code;
    ofs_n          = ofs_code;
    phase_n        = phase_sel;
    adapted_n      = adapted;
    adapted_tap_n  = adapted_tap;
    adapt_failed_n = adapt_failed;
    linked_state   = state_t'(adapt ? ST_TAPS : ST_RUN);
    step_taken     = 1'b0;
    step_up        = 1'b0;

    case (state_t'(state))
      ST_RESET:
        if (start)
          state_n = ST_BIAS;

      ST_BIAS:
        if (state_words == 16'(BIAS_WORDS - 1))
          state_n = ST_LINK_RESET;

      ST_LINK_RESET:
        if (state_words == 16'(CLOCK_STOP_WORDS + CLOCK_RUN_WORDS - 1)) begin
          if (ofs_override)
            state_n = ST_FORWARD_ON;
          else
            state_n = ST_OFFSET;
        end

      // A majority of ones steps the offset down. Each step takes one word
      // more than its decisions, because the step is decided from the
      // registered sum, which keeps the accumulator's carry out of the
      // word clock's path to the codes.
      ST_OFFSET:
        if (ofs_override) begin
          state_n = ST_FORWARD_ON;
        end else begin
          if (step_words >= 7'(SETTLE_WORDS))
            accum_n = sum;
          if (step_words == 7'(SETTLE_WORDS + OFFSET_WORDS)) begin
            step_n     = 7'd0;
            accum_n    = 12'sd0;
            step_taken = 1'b1;
            step_up    = !(accum > 12'sd0);
            if (step_up ? offset_now == 7'sd31 : offset_now == -7'sd31) begin
              state_n      = ST_FAIL;
              cause_n      = CAUSE_OFFSET_RANGE;
              fail_state_n = state;
            end else begin
              ofs_n = offset_code(step_up ? offset_up : offset_down);
            end
          end
        end

      ST_FORWARD_ON:
        if (state_words == 16'(STAGE_WORDS - 1)) begin
          if (hyb_override)
            state_n = ST_WAIT_BACK;
          else
            state_n = ST_HYBRID;
        end

      // a positive correlation steps hyb_code up, and zero holds it
      ST_HYBRID:
        if (hyb_override) begin
          state_n = ST_WAIT_BACK;
        end else begin
          if (step_words >= 7'(SETTLE_WORDS))
            accum_n = sum;
          if (step_words == 7'(SETTLE_WORDS + HYBRID_WORDS)) begin
            step_n     = 7'd0;
            accum_n    = 12'sd0;
            step_taken = accum != 12'sd0;
            step_up    = accum > 12'sd0;
            if (step_taken && (step_up ? hyb_code == 5'd31 : hyb_code == 5'd0)) begin
              state_n      = ST_FAIL;
              cause_n      = CAUSE_HYBRID_RANGE;
              fail_state_n = state;
            end else if (step_taken) begin
              hyb_n = step_up ? hyb_code + 5'd1 : hyb_code - 5'd1;
            end
          end
        end

      ST_WAIT_BACK:
        if (back_lock) begin
          if (phase_override)
            state_n = linked_state;
          else
            state_n = ST_TRAIN;
        end else if (step_words == 7'(DWELL_WORDS - 1)) begin
          step_n  = 7'd0;
          phase_n = phase_sel + 3'd1;
        end

      // a decision that the checker did not confirm counts as an error
      ST_TRAIN:
        if (phase_override) begin
          state_n = linked_state;
        end else if (train_index[3]) begin
          if (pass_mask == 8'd0) begin
            state_n      = ST_FAIL;
            cause_n      = CAUSE_NO_PHASE;
            fail_state_n = state;
          end else begin
            phase_n = run_centre(pass_mask);
            state_n = linked_state;
          end
        end else begin
          // a phase passes when every measured decision matched, so the
          // accumulator only flags a miss
          if (step_words >= 7'(DISCARD_WORDS) && matched != 4'hf)
            accum_n = 12'sd1;
          if (step_words == 7'(DISCARD_WORDS + MEASURE_WORDS - 1)) begin
            pass_mask_n[train_index[2:0]] = accum_n == 12'sd0;
            step_n        = 7'd0;
            accum_n       = 12'sd0;
            train_index_n = train_index + 4'd1;
            if (train_index[2:0] != 3'd7)
              phase_n = phase_sel + 3'd1;
          end
        end

      // TAPS never fails the link: without seven measured taps the register value stays
      ST_TAPS:
        if (taps_done) begin
          adapted_n     = 1'b1;
          adapted_tap_n = taps_chosen;
          state_n       = ST_RUN;
        end else if (taps_failed || {1'b0, state_words} + 17'd1 >= {1'b0, timeout_taps}) begin
          adapt_failed_n = 1'b1;
          state_n        = ST_RUN;
        end

      ST_RUN:
        if (idle_request)
          state_n = ST_IDLE;

      ST_IDLE:
        if (!idle_request)
          state_n = ST_RUN;

      ST_FAIL:
        if (start)
          state_n = ST_LINK_RESET;

      default:
        state_n = ST_RESET;
    endcase

    // dithering starts at the fourth reversal, and the calibration ends on
    // the rounded mean of the codes of the eight steps from there
    if (step_taken && state_n != ST_FAIL) begin
      if (stepped && step_up != last_up && reversals != 3'(REVERSALS))
        reversals_n = reversals + 3'd1;
      last_up_n = step_up;
      stepped_n = 1'b1;
      if (reversals_n == 3'(REVERSALS)) begin
        code_sum_n     = step_up ? code_sum_up : code_sum_down;
        dither_steps_n = dither_steps + 4'd1;
        mean           = step_up ? mean_up : mean_down;
        if (dither_steps == 4'(DITHER_STEPS - 1)) begin
          if (state_t'(state) == ST_OFFSET) begin
            ofs_n   = offset_code(mean);
            state_n = ST_FORWARD_ON;
          end else begin
            hyb_n   = mean[4:0];
            state_n = ST_WAIT_BACK;
          end
        end
      end
    end

    if (timed_out && state_n == state_t'(state)) begin
      state_n      = ST_FAIL;
      cause_n      = timeout_cause;
      fail_state_n = state;
    end

    if (restart && state_t'(state) == ST_RESET)
      state_n = ST_BIAS;
    else if (restart)
      state_n = ST_LINK_RESET;
    enter = restart || state_n != state_t'(state);

    // state entry
    if (enter) begin
      step_n         = 7'd0;
      accum_n        = 12'sd0;
      reversals_n    = 3'd0;
      stepped_n      = 1'b0;
      dither_steps_n = 4'd0;
      code_sum_n     = 10'sd0;
      case (state_n)
        ST_LINK_RESET: begin
          cause_n        = CAUSE_NONE;
          fail_state_n   = 4'd0;
          adapted_n      = 1'b0;
          adapt_failed_n = 1'b0;
        end
        ST_OFFSET:
          ofs_n = 6'd0;
        ST_HYBRID:
          hyb_n = HYB_MID;
        ST_TRAIN: begin
          train_index_n = 4'd0;
          pass_mask_n   = 8'd0;
          phase_n       = 3'd0;
        end
        default: ;
      endcase
    end

    if (hyb_override)
      hyb_n = hyb_value;
    if (ofs_override)
      ofs_n = ofs_value;
    if (phase_override)
      phase_n = phase_value;

    words_n = enter ? 16'd0 : (state_words == 16'hffff ? state_words : state_words + 16'd1);

    // enables follow the next state, so they change with it
    forward_on = state_n == ST_FORWARD_ON || state_n == ST_HYBRID || state_n == ST_WAIT_BACK ||
                 state_n == ST_TRAIN || state_n == ST_TAPS || state_n == ST_RUN;
    en_fc_n = forward_on ? {en_fc[2:0], 1'b1} : 4'd0;
    en_bc_n = state_n != ST_RESET;
    en_ck_n = state_n != ST_RESET && !(state_n == ST_LINK_RESET && words_n < 16'(CLOCK_STOP_WORDS));

    // the replica follows the same post taps, so the hybrid's match holds while they move
    if (state_n == ST_TAPS)
      post_n = taps_tap;
    else if (adapted_n)
      post_n = adapted_tap_n;
    else
      post_n = register_taps;

    // decisions taken before a phase change reach here up to two words later
    if (phase_n != phase_sel)
      flush_n = 2'(FLUSH_WORDS);
    else
      flush_n = (flush != 2'd0) ? flush - 2'd1 : 2'd0;
  end

  assign checker_restart = flush != 2'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= ST_RESET;
      cause        <= CAUSE_NONE;
      fail_state   <= 4'd0;
      state_words  <= 16'd0;
      step_words   <= 7'd0;
      accum        <= 12'sd0;
      last_up      <= 1'b0;
      stepped      <= 1'b0;
      reversals    <= 3'd0;
      dither_steps <= 4'd0;
      code_sum     <= 10'sd0;
      train_index  <= 4'd0;
      pass_mask    <= 8'd0;
      flush        <= 2'd0;
      en_fc        <= 4'd0;
      en_ck        <= 1'b0;
      en_bc        <= 1'b0;
      hyb_code     <= HYB_MID;
      ofs_code     <= 6'd0;
      phase_sel    <= 3'd0;
      adapted      <= 1'b0;
      adapted_tap  <= 3'd0;
      adapt_failed <= 1'b0;
      post_taps    <= POST_TAPS_RESET;
    end else begin
      state        <= state_n;
      cause        <= cause_n;
      fail_state   <= fail_state_n;
      state_words  <= words_n;
      step_words   <= step_n;
      accum        <= accum_n;
      last_up      <= last_up_n;
      stepped      <= stepped_n;
      reversals    <= reversals_n;
      dither_steps <= dither_steps_n;
      code_sum     <= code_sum_n;
      train_index  <= train_index_n;
      pass_mask    <= pass_mask_n;
      flush        <= flush_n;
      en_fc        <= en_fc_n;
      en_ck        <= en_ck_n;
      en_bc        <= en_bc_n;
      hyb_code     <= hyb_n;
      ofs_code     <= ofs_n;
      phase_sel    <= phase_n;
      adapted      <= adapted_n;
      adapted_tap  <= adapted_tap_n;
      adapt_failed <= adapt_failed_n;
      post_taps    <= post_n;
    end

endmodule
