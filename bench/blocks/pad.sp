pad networks: the pad with the line, with the driver, and alone
.include corner.inc
.param hyb_code=16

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

* hybrid code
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

* pad with the line and no driver, the ac current into the pad
* every hybrid output is loaded with the filter, and the filter with the slicer's 2 ff input
ip_pad 0 p_pad dc -0.004 ac 1
ip_rep 0 p_rep dc -0.001
rp_term p_pad vdd {50*rscale}
xp_pad p_pad vdd 0 pad
xp_channel p_pad p_nb1 p_nb2 p_ck p_f_dq p_f_nb1 p_f_nb2 p_f_ck 0 channel
xp_far p_f_dq p_f_ck p_fhyb drive quiet 0 farend
rp_nb1 p_nb1 vdd 50
rp_nb2 p_nb2 vdd 50
rp_ck p_ck vdd 50
rp_f_nb1 p_f_nb1 quiet 50
rp_f_nb2 p_f_nb2 quiet 50
cp_nb1 p_nb1 0 150f
cp_nb2 p_nb2 0 150f
cp_f_nb1 p_f_nb1 0 150f
cp_f_nb2 p_f_nb2 0 150f
xp_hybrid p_pad p_rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd vref p_hyb_p p_hyb_n 0 hybrid
xp_lpf p_hyb_p p_hyb_n vb_bc p_lpf_p p_lpf_n vdd 0 lpf
cp_slp p_lpf_p 0 2e-15
cp_sln p_lpf_n 0 2e-15
cw_p_hyb_p p_hyb_p 0 {cwire}
cw_p_hyb_n p_hyb_n 0 {cwire}
cw_p_lpf_p p_lpf_p 0 {cwire}
cw_p_lpf_n p_lpf_n 0 {cwire}
cw_p_rep p_rep 0 {cwire}

* pad with the driver at its mean current, no line
* the driver's gates sit at the pre-driver's balanced level, 180 mv below the supply
id_pad 0 d_pad dc 0 ac 1
id_rep 0 d_rep dc -0.001
vd_mp d_mp 0 {vdd-1e-3*180*rscale}
vd_mn d_mn 0 {vdd-1e-3*180*rscale}
vd_pp d_pp 0 {vdd-1e-3*180*rscale}
vd_pn d_pn 0 {vdd-1e-3*180*rscale}
vd_post0 d_post0 0 0
vd_post1 d_post1 0 0
vd_post2 d_post2 0 0
xd_driver d_mp d_mn d_pp d_pn d_post2 d_post1 d_post0 vb_fc0 vb_fc1 vb_fc2 vb_fc3 d_pad d_dum vdd 0 driver size=4
rd_dum d_dum vdd {25*rscale}
rd_term d_pad vdd {50*rscale}
xd_pad d_pad vdd 0 pad
xd_hybrid d_pad d_rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd vref d_hyb_p d_hyb_n 0 hybrid
xd_lpf d_hyb_p d_hyb_n vb_bc d_lpf_p d_lpf_n vdd 0 lpf
cd_slp d_lpf_p 0 2e-15
cd_sln d_lpf_n 0 2e-15
cw_d_hyb_p d_hyb_p 0 {cwire}
cw_d_hyb_n d_hyb_n 0 {cwire}
cw_d_lpf_p d_lpf_p 0 {cwire}
cw_d_lpf_n d_lpf_n 0 {cwire}
cw_d_rep d_rep 0 {cwire}
cw_d_dum d_dum 0 {cwire}

* pad alone, no driver, no line
ie_pad 0 e_pad dc -0.004 ac 1
ie_rep 0 e_rep dc -0.001
re_term e_pad vdd {50*rscale}
xe_pad e_pad vdd 0 pad
xe_hybrid e_pad e_rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd vref e_hyb_p e_hyb_n 0 hybrid
xe_lpf e_hyb_p e_hyb_n vb_bc e_lpf_p e_lpf_n vdd 0 lpf
ce_slp e_lpf_p 0 2e-15
ce_sln e_lpf_n 0 2e-15
cw_e_hyb_p e_hyb_p 0 {cwire}
cw_e_hyb_n e_hyb_n 0 {cwire}
cw_e_lpf_p e_lpf_p 0 {cwire}
cw_e_lpf_n e_lpf_n 0 {cwire}
cw_e_rep e_rep 0 {cwire}

.op
.ac dec 10 10meg 200meg
.ac lin 200 200meg 40g
.end

