`timescale 1ps/1ps

module navduo_regs
  import navduo_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  input  logic [3:0]  state,
  input  logic [3:0]  cause,
  input  logic [3:0]  fail_state,
  input  logic        back_lock,
  input  logic        rx_valid,
  input  logic [7:0]  pass_mask,
  input  logic [4:0]  hyb_code,
  input  logic [5:0]  ofs_code,
  input  logic [2:0]  phase_sel,
  input  logic [2:0]  post_taps,
  input  logic        adapt_failed,
  input  logic [15:0] errors,

  output logic        start,
  output logic        restart,
  output logic        idle_request,
  output logic        payload_select,
  output logic        adapt,
  output logic [5:0]  echo_lag,
  output logic        hyb_override,
  output logic [4:0]  hyb_value,
  output logic        ofs_override,
  output logic [5:0]  ofs_value,
  output logic        phase_override,
  output logic [2:0]  phase_value,
  output logic [2:0]  register_taps,
  output logic        clear_errors,
  output logic [15:0] timeout_offset,
  output logic [15:0] timeout_hybrid,
  output logic [15:0] timeout_wait_back,
  output logic [15:0] timeout_train,
  output logic [15:0] timeout_taps
);

  localparam logic [7:0] ADDR_CONTROL      = 8'h00;
  localparam logic [7:0] ADDR_STATUS       = 8'h04;
  localparam logic [7:0] ADDR_CODES        = 8'h08;
  localparam logic [7:0] ADDR_ECHO_LAG     = 8'h0c;
  localparam logic [7:0] ADDR_OVERRIDE     = 8'h10;
  localparam logic [7:0] ADDR_POST_TAPS    = 8'h14;
  localparam logic [7:0] ADDR_ERRORS       = 8'h18;
  localparam logic [7:0] ADDR_TIMEOUT_CAL  = 8'h1c;
  localparam logic [7:0] ADDR_TIMEOUT_LINK = 8'h20;
  localparam logic [7:0] ADDR_TIMEOUT_TAPS = 8'h24;

  logic        write_control;
  logic [31:0] read_value;

  assign write_control = reg_we && reg_addr == ADDR_CONTROL;
  assign start         = write_control && reg_wdata[0];
  assign restart       = write_control && reg_wdata[3];
  assign clear_errors  = reg_we && reg_addr == ADDR_ERRORS;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      idle_request      <= 1'b0;
      payload_select    <= 1'b0;
      adapt             <= 1'b1;
      echo_lag          <= ECHO_LAG_RESET;
      hyb_override      <= 1'b0;
      hyb_value         <= 5'd0;
      ofs_override      <= 1'b0;
      ofs_value         <= 6'd0;
      phase_override    <= 1'b0;
      phase_value       <= 3'd0;
      register_taps     <= POST_TAPS_RESET;
      timeout_offset    <= TIMEOUT_OFFSET_RESET;
      timeout_hybrid    <= TIMEOUT_HYBRID_RESET;
      timeout_wait_back <= TIMEOUT_WAIT_BACK_RESET;
      timeout_train     <= TIMEOUT_TRAIN_RESET;
      timeout_taps      <= TIMEOUT_TAPS_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          idle_request   <= reg_wdata[1];
          payload_select <= reg_wdata[2];
          adapt          <= reg_wdata[4];
        end
        ADDR_ECHO_LAG:
          echo_lag <= reg_wdata[5:0];
        ADDR_OVERRIDE: begin
          hyb_value      <= reg_wdata[4:0];
          hyb_override   <= reg_wdata[7];
          ofs_value      <= reg_wdata[13:8];
          ofs_override   <= reg_wdata[15];
          phase_value    <= reg_wdata[18:16];
          phase_override <= reg_wdata[23];
        end
        ADDR_POST_TAPS:
          register_taps <= (reg_wdata[2:0] > POST_TAPS_MAX) ? POST_TAPS_MAX : reg_wdata[2:0];
        ADDR_TIMEOUT_CAL: begin
          timeout_offset <= reg_wdata[15:0];
          timeout_hybrid <= reg_wdata[31:16];
        end
        ADDR_TIMEOUT_LINK: begin
          timeout_wait_back <= reg_wdata[15:0];
          timeout_train     <= reg_wdata[31:16];
        end
        ADDR_TIMEOUT_TAPS:
          timeout_taps <= reg_wdata[15:0];
        default: ;
      endcase
    end

  always_comb begin
    read_value = 32'd0;
    case (reg_addr)
      ADDR_CONTROL: begin
        read_value[1] = idle_request;
        read_value[2] = payload_select;
        read_value[4] = adapt;
      end
      ADDR_STATUS: begin
        read_value[3:0]   = state;
        read_value[7:4]   = cause;
        read_value[11:8]  = fail_state;
        read_value[12]    = back_lock;
        read_value[13]    = rx_valid;
        read_value[14]    = adapt_failed;
        read_value[23:16] = pass_mask;
      end
      ADDR_CODES: begin
        read_value[4:0]   = hyb_code;
        read_value[13:8]  = ofs_code;
        read_value[18:16] = phase_sel;
        read_value[22:20] = post_taps;
      end
      ADDR_ECHO_LAG:
        read_value[5:0] = echo_lag;
      ADDR_OVERRIDE: begin
        read_value[4:0]   = hyb_value;
        read_value[7]     = hyb_override;
        read_value[13:8]  = ofs_value;
        read_value[15]    = ofs_override;
        read_value[18:16] = phase_value;
        read_value[23]    = phase_override;
      end
      ADDR_POST_TAPS:
        read_value[2:0] = register_taps;
      ADDR_ERRORS:
        read_value[15:0] = errors;
      ADDR_TIMEOUT_CAL:
        read_value = {timeout_hybrid, timeout_offset};
      ADDR_TIMEOUT_LINK:
        read_value = {timeout_train, timeout_wait_back};
      ADDR_TIMEOUT_TAPS:
        read_value[15:0] = timeout_taps;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 32'd0;
    else
      reg_rdata <= read_value;

endmodule
