`timescale 1ps/1ps

module navduo_prbs31 (
  input  logic        clk,
  input  logic        rst_n,
  output logic [31:0] word
);

  // x^31 + x^28 + 1, newest bit in state[0], as navduo.prbs.prbs(31)
  logic [30:0] state;
  logic [30:0] shift;

  always_comb begin
    shift = state;
    for (int i = 0; i < 32; i++) begin
      word[i] = shift[30] ^ shift[27];
      shift   = {shift[29:0], word[i]};
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= '1;
    else
      state <= shift;

endmodule
