back-channel capture: clock buffer, phase selector, filter and slicer at one phase, two input sizes
.include corner.inc
.param sel0=1
.param sel1=0
.param sel2=0
.param phase=1
.param amp_a=30m
.param amp_b=1m
.param cpin_dig=0.852f
.param cpin_dec=0.534f
.param input_cm={vdd*210/294}
.param start=0.5n
.param period=500p
.param ui=62.5p
.param edge=15p
* the crossbar turns over in the middle of the slicer's reset, break before make
.param turn={start+phase*ui+0.75*period}
.param ramp=10p
.param gap=40p
.param gon=0.1

* rails
vdd vdd 0 {vdd}

* bias block, back channel only
vvref vref_src 0 0.35
rvref vref_src vref 1k
cw_vref vref 0 {cwire}
ven_off en_off_src 0 0
ren_off en_off_src en_off 1k
cw_en_off en_off 0 {cwire}
ven_bc en_bc_src 0 {vdd}
ren_bc en_bc_src en_bc 1k
cw_en_bc en_bc 0 {cwire}
xbias vref en_off en_off en_off en_off en_off en_bc vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vb_mux vb_ckbuf vdd 0 bias
cw_vb_fc0 vb_fc0 0 {cwire}
cw_vb_fc1 vb_fc1 0 {cwire}
cw_vb_fc2 vb_fc2 0 {cwire}
cw_vb_fc3 vb_fc3 0 {cwire}
cw_vb_pre vb_pre 0 {cwire}
cw_vb_ck vb_ck 0 {cwire}
cw_vb_bc vb_bc 0 {cwire}
cw_vb_mux vb_mux 0 {cwire}
cw_vb_ckbuf vb_ckbuf 0 {cwire}

* 2 ghz phases, as the lane feeds them
vck0 ck_src0 0 pulse(0 {vdd} {start+0*ui} {edge} {edge} {period/2-edge} {period})
vck1 ck_src1 0 pulse(0 {vdd} {start+1*ui} {edge} {edge} {period/2-edge} {period})
vck2 ck_src2 0 pulse(0 {vdd} {start+2*ui} {edge} {edge} {period/2-edge} {period})
vck3 ck_src3 0 pulse(0 {vdd} {start+3*ui} {edge} {edge} {period/2-edge} {period})
vck4 ck_src4 0 pulse(0 {vdd} {start+4*ui} {edge} {edge} {period/2-edge} {period})
vck5 ck_src5 0 pulse(0 {vdd} {start+5*ui} {edge} {edge} {period/2-edge} {period})
vck6 ck_src6 0 pulse(0 {vdd} {start+6*ui} {edge} {edge} {period/2-edge} {period})
vck7 ck_src7 0 pulse(0 {vdd} {start+7*ui} {edge} {edge} {period/2-edge} {period})

* crossbar controls, straight on the even cycles and crossed on the odd ones
vstraight straight 0 pulse(1 0 {turn-gap/2-ramp} {ramp} {ramp} {period+gap-ramp} {2*period})
vcross cross 0 pulse(0 1 {turn+gap/2} {ramp} {ramp} {period-gap-ramp} {2*period})

* static codes
vsel0 sel0 0 {vdd*sel0}
vsel1 sel1 0 {vdd*sel1}
vsel2 sel2 0 {vdd*sel2}
vofs ofs 0 0

.subckt capture_chain ck_src0 ck_src1 ck_src2 ck_src3 ck_src4 ck_src5 ck_src6 ck_src7
+ sel2 sel1 sel0 ofs straight cross vb_bc ck_dig ck_slicer dec lpf_p lpf_n sl_p sl_n vdd vss amp=1m

* clock sources through 50 ohm
rck0 ck_src0 ck_in0 50
rck1 ck_src1 ck_in1 50
rck2 ck_src2 ck_in2 50
rck3 ck_src3 ck_in3 50
rck4 ck_src4 ck_in4 50
rck5 ck_src5 ck_in5 50
rck6 ck_src6 ck_in6 50
rck7 ck_src7 ck_in7 50
xckbuf ck_in0 ck_in1 ck_in2 ck_in3 ck_in4 ck_in5 ck_in6 ck_in7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck_dig vdd vss ckbuf2g

* the serializer's phase pins
cser0 ck0 vss 1f
cser1 ck1 vss 1f
cser2 ck2 vss 1f
cser3 ck3 vss 1f
cser4 ck4 vss 1f
cser5 ck5 vss 1f
cser6 ck6 vss 1f
cser7 ck7 vss 1f
cw_ck0 ck0 vss {cwire}
cw_ck1 ck1 vss {cwire}
cw_ck2 ck2 vss {cwire}
cw_ck3 ck3 vss {cwire}
cw_ck4 ck4 vss {cwire}
cw_ck5 ck5 vss {cwire}
cw_ck6 ck6 vss {cwire}
cw_ck7 ck7 vss {cwire}

* the routed logic's clk_2g: 1.81 ff and 558 ohm of wire to the clock tree's root buffer
cdig_near ck_dig vss 0.905f
rdig ck_dig ck_dig_far 558
cdig_far ck_dig_far vss {0.905f+cpin_dig}

* phase selector and slicer
xphmux ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 sel2 sel1 sel0 ck_slicer vdd vss phmux
cw_ck_slicer ck_slicer vss {cwire}
xslicer sl_p sl_n ck_slicer ofs ofs ofs ofs ofs ofs dec vdd vss slicer
cw_sl_p sl_p vss {cwire}
cw_sl_n sl_n vss {cwire}

* the routed logic's bc_dec: 1.86 ff and 321 ohm of wire to its input buffer
cdec_near dec vss 0.93f
rdec dec dec_far 321
cdec_far dec_far vss {0.93f+cpin_dec}

* filter at the hybrid's output common mode, driven for amp at its 6 db of gain
vin in_d vss {amp/2}
vcm in_cm vss {input_cm}
einp in_p in_cm in_d vss 0.5
einn in_n in_cm in_d vss -0.5
xlpf in_p in_n vb_bc lpf_p lpf_n vdd vss lpf
cw_lpf_p lpf_p vss {cwire}
cw_lpf_n lpf_n vss {cwire}

* crossbar, so that every decision flips on a settled input
bsp lpf_p sl_p i=v(lpf_p,sl_p)*({gon}*v(straight)+1e-12)
bsn lpf_n sl_n i=v(lpf_n,sl_n)*({gon}*v(straight)+1e-12)
bxp lpf_p sl_n i=v(lpf_p,sl_n)*({gon}*v(cross)+1e-12)
bxn lpf_n sl_p i=v(lpf_n,sl_p)*({gon}*v(cross)+1e-12)
.ends capture_chain

xa ck_src0 ck_src1 ck_src2 ck_src3 ck_src4 ck_src5 ck_src6 ck_src7 sel2 sel1 sel0 ofs straight cross vb_bc
+ ck_dig_a ck_slicer_a dec_a lpf_a_p lpf_a_n sl_a_p sl_a_n vdd 0 capture_chain amp={amp_a}
xb ck_src0 ck_src1 ck_src2 ck_src3 ck_src4 ck_src5 ck_src6 ck_src7 sel2 sel1 sel0 ofs straight cross vb_bc
+ ck_dig_b ck_slicer_b dec_b lpf_b_p lpf_b_n sl_b_p sl_b_n vdd 0 capture_chain amp={amp_b}

.options method=gear
.tran 1p {start+3.5*period+8*ui} 0 2p
.save v(ck_dig_a) v(ck_slicer_a) v(dec_a) v(sl_a_p) v(sl_a_n) v(ck_dig_b) v(ck_slicer_b) v(dec_b) v(sl_b_p) v(sl_b_n)
.end
