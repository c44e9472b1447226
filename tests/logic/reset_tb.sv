`timescale 1ps/1ps

module reset_tb;

  localparam int HALF_2G      = 250;
  localparam int RUN_WORDS    = 2;
  localparam int RESET_WORDS  = 4;
  localparam int SETTLE_WORDS = 4;
  localparam int CHECK_WORDS  = 8;
  localparam int PORTS        = 12;
  localparam int WIDTH        = 72;

  logic        clk_2g    = 1'b0;
  logic        clk_word  = 1'b0;
  logic        rst_n     = 1'b1;
  logic        reg_we    = 1'b0;
  logic [7:0]  reg_addr  = 8'h04;
  logic [31:0] reg_wdata = 32'd0;
  logic [31:0] tx_word   = 32'h5a3c_0ff1;
  logic        bc_dec    = 1'b0;

  wire  [31:0] reg_rdata;
  wire  [3:0]  rx_word;
  wire         rx_valid;
  wire  [7:0]  d2g;
  wire  [3:0]  en_fc;
  wire         en_ck;
  wire         en_bc;
  wire  [2:0]  post_taps;
  wire  [4:0]  hyb_code;
  wire  [5:0]  ofs_code;
  wire  [2:0]  phase_sel;
  wire  [3:0]  state;

  navduo_logic dut (.*);

  wire [WIDTH-1:0] outputs = {reg_rdata, rx_word, rx_valid, d2g, en_fc, en_ck, en_bc,
                              post_taps, hyb_code, ofs_code, phase_sel, state};

  // port names and widths, most significant first as in outputs
  string names [PORTS] = '{"reg_rdata", "rx_word", "rx_valid", "d2g", "en_fc", "en_ck", "en_bc",
                           "post_taps", "hyb_code", "ofs_code", "phase_sel", "state"};
  int    widths [PORTS] = '{32, 4, 1, 8, 4, 1, 1, 3, 5, 6, 3, 4};

  logic [WIDTH-1:0] unknown = '0;
  logic [6:0]       lfsr    = 7'h5b;
  int               count;
  int               bit_index;

  // clocks rise together, the word clock on every fourth 2 GHz edge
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

  // decisions keep changing through the test
  always @(posedge clk_2g) begin
    lfsr   <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    bc_dec <= #(HALF_2G / 2) lfsr[0];
  end

  task automatic sample;
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  initial begin
    repeat (RUN_WORDS) @(posedge clk_word);

    // assert and release off the clock edges
    #(HALF_2G / 3);
    rst_n = 1'b0;
    repeat (RESET_WORDS) @(posedge clk_word);
    #(HALF_2G / 5);
    rst_n = 1'b1;

    repeat (SETTLE_WORDS) @(posedge clk_word);
    repeat (8 * CHECK_WORDS) begin
      @(clk_2g);
      #1;
      sample();
    end

    count     = 0;
    bit_index = WIDTH;
    for (int port = 0; port < PORTS; port++) begin
      bit_index -= widths[port];
      for (int i = 0; i < widths[port]; i++)
        if (unknown[bit_index + i]) begin
          $display("unknown output %s[%0d]", names[port], i);
          count++;
        end
    end
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
