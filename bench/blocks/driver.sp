driver pulses of the serializer, pre-drivers, driver and replica into the pad and the line
.include corner.inc
.param post_taps=2
.param hyb_code=16
.param step=2e-12

* rails, and the far end's receiver side
vdd vdd 0 {vdd}
vquiet quiet 0 {vdd}
vdrive drive 0 1

* bias block, forward and back channels enabled
vvref vref_src 0 0.35
rvref vref_src vref 1k
cw_vref vref 0 {cwire}
ven_fc0 en_fc0_src 0 {vdd}
ren_fc0 en_fc0_src en_fc0 1k
cw_en_fc0 en_fc0 0 {cwire}
ven_fc1 en_fc1_src 0 {vdd}
ren_fc1 en_fc1_src en_fc1 1k
cw_en_fc1 en_fc1 0 {cwire}
ven_fc2 en_fc2_src 0 {vdd}
ren_fc2 en_fc2_src en_fc2 1k
cw_en_fc2 en_fc2 0 {cwire}
ven_fc3 en_fc3_src 0 {vdd}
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

* post-tap and hybrid codes
vpost0 post0_src 0 {vdd*(post_taps-2*floor(post_taps/2))}
rpost0 post0_src post0 1k
cw_post0 post0 0 {cwire}
vpost1 post1_src 0 {vdd*(floor(post_taps/2)-2*floor(post_taps/4))}
rpost1 post1_src post1 1k
cw_post1 post1 0 {cwire}
vpost2 post2_src 0 {vdd*(floor(post_taps/4)-2*floor(post_taps/8))}
rpost2 post2_src post2 1k
cw_post2 post2 0 {cwire}
vhyb0 hyb0_src 0 {vdd*(hyb_code-2*floor(hyb_code/2))}
rhyb0 hyb0_src hyb0 1k
cw_hyb0 hyb0 0 {cwire}
vhyb1 hyb1_src 0 {vdd*(floor(hyb_code/2)-2*floor(hyb_code/4))}
rhyb1 hyb1_src hyb1 1k
cw_hyb1 hyb1 0 {cwire}
vhyb2 hyb2_src 0 {vdd*(floor(hyb_code/4)-2*floor(hyb_code/8))}
rhyb2 hyb2_src hyb2 1k
cw_hyb2 hyb2 0 {cwire}
vhyb3 hyb3_src 0 {vdd*(floor(hyb_code/8)-2*floor(hyb_code/16))}
rhyb3 hyb3_src hyb3 1k
cw_hyb3 hyb3 0 {cwire}
vhyb4 hyb4_src 0 {vdd*(floor(hyb_code/16)-2*floor(hyb_code/32))}
rhyb4 hyb4_src hyb4 1k
cw_hyb4 hyb4 0 {cwire}

* quarter-rate phases from 4 ui, 15 ps edges through the clock buffer's output resistance
* every source that drives a gate has its driver's output capacitance, which also keeps
* the step control from stalling on the kit's gate charge
vphi0 phi0_src 0 pulse(0 {vdd} 2.425e-10 1.5e-11 1.5e-11 4.75e-11 2.5e-10)
rphi0 phi0_src phi0 100
cphi0 phi0 0 1e-15
vphi1 phi1_src 0 pulse(0 {vdd} 3.05e-10 1.5e-11 1.5e-11 4.75e-11 2.5e-10)
rphi1 phi1_src phi1 100
cphi1 phi1 0 1e-15
vphi2 phi2_src 0 pulse(0 {vdd} 3.675e-10 1.5e-11 1.5e-11 4.75e-11 2.5e-10)
rphi2 phi2_src phi2 100
cphi2 phi2 0 1e-15
vphi3 phi3_src 0 pulse(0 {vdd} 4.3e-10 1.5e-11 1.5e-11 4.75e-11 2.5e-10)
rphi3 phi3_src phi3 100
cphi3 phi3 0 1e-15
cw_phi0 phi0 0 {cwire}
cw_phi1 phi1 0 {cwire}
cw_phi2 phi2 0 {cwire}
cw_phi3 phi3 0 {cwire}

* independent prbs on the main (md) and the post (pd) multiplexer's data lines
.include driver_data.inc

* both multiplexers, both pre-drivers, the driver and the replica
xmain md0 md1 md2 md3 md0b md1b md2b md3b phi0 phi1 phi2 phi3 vb_mux main_p main_n vdd 0 mux4cml
xpost pd0 pd1 pd2 pd3 pd0b pd1b pd2b pd3b phi1 phi2 phi3 phi0 vb_mux post_p post_n vdd 0 mux4cml
xpremain main_p main_n vb_pre mp mn vdd 0 predrv
xprepost post_p post_n vb_pre pp pn vdd 0 predrv
xdriver mp mn pp pn post2 post1 post0 vb_fc0 vb_fc1 vb_fc2 vb_fc3 drv_pad dum_drv vdd 0 driver size=4
xreplica mp mn pp pn post2 post1 post0 vb_fc0 vb_fc1 vb_fc2 vb_fc3 rep_drv dum_rep vdd 0 driver size=1
vsense_pad pad drv_pad 0
vsense_rep rep rep_drv 0
rdum_drv dum_drv vdd {25*rscale}
rdum_rep dum_rep vdd {100*rscale}
cw_main_p main_p 0 {cwire}
cw_main_n main_n 0 {cwire}
cw_post_p post_p 0 {cwire}
cw_post_n post_n 0 {cwire}
cw_mp mp 0 {cwire}
cw_mn mn 0 {cwire}
cw_pp pp 0 {cwire}
cw_pn pn 0 {cwire}
cw_rep rep 0 {cwire}
cw_dum_drv dum_drv 0 {cwire}
cw_dum_rep dum_rep 0 {cwire}

* pad with its back termination, the committed ladder to the far end, neighbours terminated
rterm pad vdd {50*rscale}
xpad pad vdd 0 pad
xchannel pad nb1 nb2 ck f_dq f_nb1 f_nb2 f_ck 0 channel
xfar f_dq f_ck fhyb drive quiet 0 farend
rnb1 nb1 vdd 50
rnb2 nb2 vdd 50
rck ck vdd 50
rf_nb1 f_nb1 quiet 50
rf_nb2 f_nb2 quiet 50
cnb1 nb1 0 150f
cnb2 nb2 0 150f
cf_nb1 f_nb1 0 150f
cf_nb2 f_nb2 0 150f

* hybrid and filter; the slicer is its 2 ff input capacitance on each filter output
xhybrid pad rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd vref hyb_p hyb_n 0 hybrid
xlpf hyb_p hyb_n vb_bc lpf_p lpf_n vdd 0 lpf
cslp lpf_p 0 2e-15
csln lpf_n 0 2e-15
cw_hyb_p hyb_p 0 {cwire}
cw_hyb_n hyb_n 0 {cwire}
cw_lpf_p lpf_p 0 {cwire}
cw_lpf_n lpf_n 0 {cwire}

.options method=gear klu
.tran 0.5p 4.875e-09 0 {step}
.save i(vsense_pad) i(vsense_rep) v(fhyb) v(pad)
.end
