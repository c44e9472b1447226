ckbuf4g phi windows with the multiplexers and the forwarded clock as load
.include corner.inc

.param ui=62.5p
.param edge=15p
.param first=300p
.param cycle=4
.param tstop=1.6n

* supplies, ckbuf4g on its own
vck vck 0 {vdd}
vdig vdd_dig 0 {vdd}
vdrv vdd_drv 0 {vdd}

* bias block, every line enabled
vvref vref_src 0 0.35
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
xbias vref en en en en en en vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vb_mux vb_ckbuf vdd_dig 0 bias

* 4 ghz quadrature clocks through 50 ohm
vin0 ins0 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vin1 ins1 0 pulse(0 {vdd} {first+ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vin2 ins2 0 pulse(0 {vdd} {first+2*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vin3 ins3 0 pulse(0 {vdd} {first+3*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
rin0 ins0 in0 50
rin1 ins1 in1 50
rin2 ins2 in2 50
rin3 ins3 in3 50

xckbuf4g in0 in1 in2 in3 phi0 phi1 phi2 phi3 ckq0 ckq1 ckq2 ckq3 vb_ckbuf vck 0 ckbuf4g

* next stages as in the slice, data 1010 so that both outputs toggle
vone one 0 {vdd}
vzero zero 0 0
xmain one zero one zero zero one zero one phi0 phi1 phi2 phi3 vb_mux main_p main_n vdd_dig 0 mux4cml
xpost one zero one zero zero one zero one phi1 phi2 phi3 phi0 vb_mux post_p post_n vdd_dig 0 mux4cml
xfwdclk ckq0 ckq2 vb_ck vb_ckbuf pad_ck vdd_drv 0 fwdclk
xpad_ck pad_ck vdd_drv 0 pad
* far-end termination of the clock line
rfar pad_ck vdd_drv {50*rscale}

* wires as in the slice
cw_phi0 phi0 0 {cwire}
cw_phi1 phi1 0 {cwire}
cw_phi2 phi2 0 {cwire}
cw_phi3 phi3 0 {cwire}
cw_ckq0 ckq0 0 {cwire}
cw_ckq1 ckq1 0 {cwire}
cw_ckq2 ckq2 0 {cwire}
cw_ckq3 ckq3 0 {cwire}
cw_main_p main_p 0 {cwire}
cw_main_n main_n 0 {cwire}
cw_post_p post_p 0 {cwire}
cw_post_n post_n 0 {cwire}
cw_vb_mux vb_mux 0 {cwire}
cw_vb_ck vb_ck 0 {cwire}
cw_vb_ckbuf vb_ckbuf 0 {cwire}

.tran 0.5p {tstop} 0 0.5p
.save v(phi0) v(phi1) v(phi2) v(phi3) v(ckq0) v(ckq1) v(ckq2) v(ckq3) i(vck)

* one window of each phase in the given cycle; every phi starts low, so rise n pairs with fall n
.meas tran phi0_rise when v(phi0)={vdd/2} rise=cycle
.meas tran phi0_fall when v(phi0)={vdd/2} fall=cycle
.meas tran phi1_rise when v(phi1)={vdd/2} rise=cycle
.meas tran phi1_fall when v(phi1)={vdd/2} fall=cycle
.meas tran phi2_rise when v(phi2)={vdd/2} rise=cycle
.meas tran phi2_fall when v(phi2)={vdd/2} fall=cycle
.meas tran phi3_rise when v(phi3)={vdd/2} rise=cycle
.meas tran phi3_fall when v(phi3)={vdd/2} fall=cycle
.meas tran phi0_width_ps param='(phi0_fall-phi0_rise)*1e12'
.meas tran phi1_width_ps param='(phi1_fall-phi1_rise)*1e12'
.meas tran phi2_width_ps param='(phi2_fall-phi2_rise)*1e12'
.meas tran phi3_width_ps param='(phi3_fall-phi3_rise)*1e12'
.meas tran phi0_next when v(phi0)={vdd/2} rise={cycle+1}
.meas tran phi01_overlap_ps param='(phi0_fall-phi1_rise)*1e12'
.meas tran phi12_overlap_ps param='(phi1_fall-phi2_rise)*1e12'
.meas tran phi23_overlap_ps param='(phi2_fall-phi3_rise)*1e12'
.meas tran phi30_overlap_ps param='(phi3_fall-phi0_next)*1e12'
.meas tran phi_spread_ps param='max(max(phi0_width_ps,phi1_width_ps),max(phi2_width_ps,phi3_width_ps))-min(min(phi0_width_ps,phi1_width_ps),min(phi2_width_ps,phi3_width_ps))'
.meas tran ck_current avg i(vck) from={first+(cycle-1)*4*ui} to={first+cycle*4*ui}
.meas tran ckbuf4g_current_ua param='-ck_current*1e6'

.end
