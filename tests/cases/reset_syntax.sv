`timescale 1ps/1ps

// does not compile: the port list is never closed
module navduo_logic (
  input  logic clk_2g,
  input  logic clk_word
  always_ff @(posedge clk_word) ;
endmodule
