`timescale 1ps/1ps

// every output is reset except hyb_code, which is left undriven
module navduo_logic (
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
  output wire  [4:0]  hyb_code,
  output logic [5:0]  ofs_code,
  output logic [2:0]  phase_sel,
  output logic [3:0]  state
);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)
      {reg_rdata, rx_word, rx_valid, en_fc, en_ck, en_bc, post_taps, ofs_code, phase_sel, state} <= '0;
    else
      reg_rdata <= tx_word;

  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n)
      d2g <= '0;
    else
      d2g <= {7'd0, bc_dec};

endmodule
