* test input for tests/test_model_blocks.py, written by hand: two cells, one with a continued port list
.subckt tiny a b vdd vss
r1 a b 1k
.ends tiny

.subckt wide in0 in1 out
+ vb_x vb_y vdd vss size=4
r1 in0 out 1k
.ends wide
