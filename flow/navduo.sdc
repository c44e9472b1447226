# times in ps, capacitances in fF

current_design navduo_logic

# clk_word rises with every fourth rising edge of clk_2g
create_clock -name clk_2g -period 500 [get_ports clk_2g]
create_clock -name clk_word -period 2000 [get_ports clk_word]
set_clock_uncertainty 10 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# register port, payload and reset on the word clock
set word_inputs [get_ports {rst_n reg_we reg_addr* reg_wdata* tx_word*}]
set_input_delay 400 -clock clk_word $word_inputs
set_output_delay 400 -clock clk_word [get_ports {reg_rdata* rx_word* rx_valid en_fc* en_ck en_bc post_taps* hyb_code* ofs_code* phase_sel* state*}]

# The 2 GHz side takes the next word from tx_next only on the edge that
# coincides with a word edge, a whole word after the word clock launched it.
set next_word [get_cells {fast.word_rest* fast.byte_next*}]
set_multicycle_path 4 -setup -end -from [get_clocks clk_word] -to $next_word
set_multicycle_path 3 -hold -end -from [get_clocks clk_word] -to $next_word

# the slicer decision is captured on both edges of clk_2g
set_input_delay 100 -clock clk_2g [get_ports bc_dec]

# ser8to4's rank takes d2g on ck2g[4], the falling edge of phase 0, with
# 50 ps of setup and 20 ps of hold allowed for its input and wire
set_output_delay -max 50 -clock clk_2g -clock_fall [get_ports d2g*]
set_output_delay -min -20 -clock clk_2g -clock_fall [get_ports d2g*]
