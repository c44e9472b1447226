.subckt slice vdd_drv vdd_dig vss vref
+ ck2g_in0 ck2g_in1 ck2g_in2 ck2g_in3 ck2g_in4 ck2g_in5 ck2g_in6 ck2g_in7
+ ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3
+ d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7
+ en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc
+ post2 post1 post0 hyb4 hyb3 hyb2 hyb1 hyb0
+ ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 sel2 sel1 sel0
+ ck2g_dig bc_dec pad_dq pad_ck

* clocks
xckbuf2g ck2g_in0 ck2g_in1 ck2g_in2 ck2g_in3 ck2g_in4 ck2g_in5 ck2g_in6 ck2g_in7
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck2g_dig vdd_dig vss ckbuf2g
xckbuf4g ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3 phi0 phi1 phi2 phi3 ckq0 ckq1 ckq2 ckq3
+ vb_ckbuf vdd_dig vss ckbuf4g

* bias lines
xbias vref en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc vb_fc0 vb_fc1 vb_fc2 vb_fc3
+ vb_pre vb_ck vb_bc vb_mux vb_ckbuf vdd_dig vss bias

* 8:4 and 4:1
xser d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdd_dig vss ser8to4
xmain s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi0 phi1 phi2 phi3 vb_mux main_p main_n vdd_dig vss mux4cml
* the post mux sees each bit one ui later
xpost s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi1 phi2 phi3 phi0 vb_mux post_p post_n vdd_dig vss mux4cml

* pre-drivers, driver and replica
xpremain main_p main_n vb_pre mp mn vdd_drv vss predrv
xprepost post_p post_n vb_pre pp pn vdd_drv vss predrv
xdriver mp mn pp pn post2 post1 post0 vb_fc0 vb_fc1 vb_fc2 vb_fc3 pad_dq dum_drv vdd_drv vss driver size=4
xreplica mp mn pp pn post2 post1 post0 vb_fc0 vb_fc1 vb_fc2 vb_fc3 rep dum_rep vdd_drv vss driver size=1

* back termination and dummies
rterm pad_dq vdd_drv {50*rscale}
* dummies match the load each side sees, 25 ohm at the pad and 100 ohm at the replica
rdum_drv dum_drv vdd_drv {25*rscale}
rdum_rep dum_rep vdd_drv {100*rscale}
cdum_drv dum_drv vss {cwire}
cdum_rep dum_rep vss {cwire}

* pads
xpad_dq pad_dq vdd_drv vss pad
xpad_ck pad_ck vdd_drv vss pad

* back channel
xhybrid pad_dq rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd_drv vref hyb_p hyb_n vss hybrid
xlpf hyb_p hyb_n vb_bc lpf_p lpf_n vdd_dig vss lpf
xphmux ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 sel2 sel1 sel0 ck_slicer vdd_dig vss phmux
xslicer lpf_p lpf_n ck_slicer ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 bc_dec vdd_dig vss slicer

* forwarded clock
xfwdclk ckq0 ckq2 vb_ck vb_ckbuf pad_ck vdd_drv vss fwdclk

* decoupling
xdecap_drv vdd_drv vss decap c=324p
xdecap_dig vdd_dig vss decap c=54p

* wire loads
cw_ck0 ck0 vss {cwire}
cw_ck1 ck1 vss {cwire}
cw_ck2 ck2 vss {cwire}
cw_ck3 ck3 vss {cwire}
cw_ck4 ck4 vss {cwire}
cw_ck5 ck5 vss {cwire}
cw_ck6 ck6 vss {cwire}
cw_ck7 ck7 vss {cwire}
cw_phi0 phi0 vss {cwire}
cw_phi1 phi1 vss {cwire}
cw_phi2 phi2 vss {cwire}
cw_phi3 phi3 vss {cwire}
cw_ckq0 ckq0 vss {cwire}
cw_ckq1 ckq1 vss {cwire}
cw_ckq2 ckq2 vss {cwire}
cw_ckq3 ckq3 vss {cwire}
cw_s0 s0 vss {cwire}
cw_s1 s1 vss {cwire}
cw_s2 s2 vss {cwire}
cw_s3 s3 vss {cwire}
cw_sb0 sb0 vss {cwire}
cw_sb1 sb1 vss {cwire}
cw_sb2 sb2 vss {cwire}
cw_sb3 sb3 vss {cwire}
cw_main_p main_p vss {cwire}
cw_main_n main_n vss {cwire}
cw_post_p post_p vss {cwire}
cw_post_n post_n vss {cwire}
cw_mp mp vss {cwire}
cw_mn mn vss {cwire}
cw_pp pp vss {cwire}
cw_pn pn vss {cwire}
cw_rep rep vss {cwire}
cw_hyb_p hyb_p vss {cwire}
cw_hyb_n hyb_n vss {cwire}
cw_lpf_p lpf_p vss {cwire}
cw_lpf_n lpf_n vss {cwire}
cw_ck_slicer ck_slicer vss {cwire}
cw_vb_fc0 vb_fc0 vss {cwire}
cw_vb_fc1 vb_fc1 vss {cwire}
cw_vb_fc2 vb_fc2 vss {cwire}
cw_vb_fc3 vb_fc3 vss {cwire}
cw_vb_pre vb_pre vss {cwire}
cw_vb_ck vb_ck vss {cwire}
cw_vb_bc vb_bc vss {cwire}
cw_vb_mux vb_mux vss {cwire}
cw_vb_ckbuf vb_ckbuf vss {cwire}
.ends slice
