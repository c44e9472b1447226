back-channel filter: its transfer into the slicer, and the noise at the slicer input behind the hybrid
.include corner.inc
.param hyb_code=16
.param input_cm={vdd*210/294}

* rails
vdd vdd 0 {vdd}

* bias block, back channel only
vvref vref_src 0 0.35
rvref vref_src vref 1k
cw_vref vref 0 {cwire}
ven_fc0 en_fc0_src 0 0
ren_fc0 en_fc0_src en_fc0 1k
cw_en_fc0 en_fc0 0 {cwire}
ven_fc1 en_fc1_src 0 0
ren_fc1 en_fc1_src en_fc1 1k
cw_en_fc1 en_fc1 0 {cwire}
ven_fc2 en_fc2_src 0 0
ren_fc2 en_fc2_src en_fc2 1k
cw_en_fc2 en_fc2 0 {cwire}
ven_fc3 en_fc3_src 0 0
ren_fc3 en_fc3_src en_fc3 1k
cw_en_fc3 en_fc3 0 {cwire}
ven_ck en_ck_src 0 0
ren_ck en_ck_src en_ck 1k
cw_en_ck en_ck 0 {cwire}
ven_bc en_bc_src 0 {vdd}
ren_bc en_bc_src en_bc 1k
cw_en_bc en_bc 0 {cwire}
xbias vref en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vb_mux vb_ckbuf vdd 0 bias
cw_vb_fc0 vb_fc0 0 {cwire}
cw_vb_fc1 vb_fc1 0 {cwire}
cw_vb_fc2 vb_fc2 0 {cwire}
cw_vb_fc3 vb_fc3 0 {cwire}
cw_vb_pre vb_pre 0 {cwire}
cw_vb_ck vb_ck 0 {cwire}
cw_vb_bc vb_bc 0 {cwire}
cw_vb_mux vb_mux 0 {cwire}
cw_vb_ckbuf vb_ckbuf 0 {cwire}

* slicer held in reset at trim code 0
vofs0 ofs0 0 0
vofs1 ofs1 0 0
vofs2 ofs2 0 0
vofs3 ofs3 0 0
vofs4 ofs4 0 0
vofs5 ofs5 0 0
vclk clk 0 0

* filter alone, driven at the hybrid's output common mode, into the slicer
vcm a_cm 0 {input_cm}
vin in 0 dc 0 ac 1
einp a_inp a_cm in 0 0.5
einn a_inn a_cm in 0 -0.5
xa_lpf a_inp a_inn vb_bc a_outp a_outn vdd 0 lpf
xa_slicer a_outp a_outn clk ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 a_out vdd 0 slicer
ca_out a_out 0 1f
cw_a_outp a_outp 0 {cwire}
cw_a_outn a_outn 0 {cwire}

* hybrid, filter and slicer for the noise at the slicer input
vhyb0 hyb0 0 {vdd*(hyb_code-2*floor(hyb_code/2))}
vhyb1 hyb1 0 {vdd*(floor(hyb_code/2)-2*floor(hyb_code/4))}
vhyb2 hyb2 0 {vdd*(floor(hyb_code/4)-2*floor(hyb_code/8))}
vhyb3 hyb3 0 {vdd*(floor(hyb_code/8)-2*floor(hyb_code/16))}
vhyb4 hyb4 0 {vdd*(floor(hyb_code/16)-2*floor(hyb_code/32))}
ib_pad 0 b_pad dc -0.004 ac 1
ib_rep 0 b_rep dc -0.001
rb_term b_pad vdd {50*rscale}
xb_pad b_pad vdd 0 pad
rb_line b_pad vdd 56.0
xb_hybrid b_pad b_rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd vref b_hyb_p b_hyb_n 0 hybrid
xb_lpf b_hyb_p b_hyb_n vb_bc b_outp b_outn vdd 0 lpf
xb_slicer b_outp b_outn clk ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 b_out vdd 0 slicer
cb_out b_out 0 1f
cw_b_rep b_rep 0 {cwire}
cw_b_hyb_p b_hyb_p 0 {cwire}
cw_b_hyb_n b_hyb_n 0 {cwire}
cw_b_outp b_outp 0 {cwire}
cw_b_outn b_outn 0 {cwire}

* filter from a 100 ohm source into the slicer held in reset, with its own bias block and supply
* sense, for the review's gain, f0, q, 8 ghz rejection and current
vr_vref r_vref_src 0 0.35
rr_vref r_vref_src r_vref 1k
xr_bias r_vref 0 0 0 0 vdd vdd r_vb_fc0 r_vb_fc1 r_vb_fc2 r_vb_fc3 r_vb_pre r_vb_ck r_vb r_vb_mux r_vb_ckbuf vdd 0 bias
vr_cm r_cm 0 {input_cm}
vr_in r_in 0 dc 0 ac 1
er_inp r_inp_s r_cm r_in 0 0.5
er_inn r_inn_s r_cm r_in 0 -0.5
rr_inp r_inp_s r_inp 100
rr_inn r_inn_s r_inn 100
vr_lpf vdd r_vdd_lpf 0
xr_lpf r_inp r_inn r_vb r_outp r_outn r_vdd_lpf 0 lpf
xr_slicer r_outp r_outn clk ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 r_out vdd 0 slicer
cr_out r_out 0 1f
cw_r_outp r_outp 0 {cwire}
cw_r_outn r_outn 0 {cwire}

* the default solver, since klu breaks .noise
.options sparse
.op
.ac dec 10 10meg 200meg
.ac lin 200 200meg 40g
.noise v(b_outp,b_outn) ib_pad dec 20 1meg 40g
* the review's sweep, for its biquad fit
.ac dec 50 10meg 20g
.end

