bias settling: the driver's current into the pad after idle, en_fc raised one group per word
.include corner.inc
* settled=1 holds every group enabled from the start, for the settled operating point
* the stop is 1 ns of idle and 10 words of 2 ns
.param settled=0
.param stop=2.1e-08
.param step=1e-11

* rails
vdd vdd 0 {vdd}
vquiet quiet 0 {vdd}

* bias block, idle until each forward group is enabled
vvref vref_src 0 0.35
rvref vref_src vref 1k
cw_vref vref 0 {cwire}
ven_ck en_ck_src 0 0
ren_ck en_ck_src en_ck 1k
cw_en_ck en_ck 0 {cwire}
ven_bc en_bc_src 0 {vdd}
ren_bc en_bc_src en_bc 1k
cw_en_bc en_bc 0 {cwire}
ven_fc0 en_fc0_src 0 pwl(0 {settled*vdd} 1e-09 {settled*vdd} 1.05e-09 {vdd})
ren_fc0 en_fc0_src en_fc0 1k
cw_en_fc0 en_fc0 0 {cwire}
ven_fc1 en_fc1_src 0 pwl(0 {settled*vdd} 3e-09 {settled*vdd} 3.05e-09 {vdd})
ren_fc1 en_fc1_src en_fc1 1k
cw_en_fc1 en_fc1 0 {cwire}
ven_fc2 en_fc2_src 0 pwl(0 {settled*vdd} 5e-09 {settled*vdd} 5.05e-09 {vdd})
ren_fc2 en_fc2_src en_fc2 1k
cw_en_fc2 en_fc2 0 {cwire}
ven_fc3 en_fc3_src 0 pwl(0 {settled*vdd} 7e-09 {settled*vdd} 7.05e-09 {vdd})
ren_fc3 en_fc3_src en_fc3 1k
cw_en_fc3 en_fc3 0 {cwire}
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

* post taps off
vpost0 post0_src 0 0
rpost0 post0_src post0 1k
cw_post0 post0 0 {cwire}
vpost1 post1_src 0 0
rpost1 post1_src post1 1k
cw_post1 post1 0 {cwire}
vpost2 post2_src 0 0
rpost2 post2_src post2 1k
cw_post2 post2 0 {cwire}

* a forward zero held on every segment keeps the whole current in the pad
vmd0 md0 0 0
vmd0b md0b 0 {vdd}
vmd1 md1 0 0
vmd1b md1b 0 {vdd}
vmd2 md2 0 0
vmd2b md2b 0 {vdd}
vmd3 md3 0 0
vmd3b md3b 0 {vdd}
vpd0 pd0 0 0
vpd0b pd0b 0 {vdd}
vpd1 pd1 0 0
vpd1b pd1b 0 {vdd}
vpd2 pd2 0 0
vpd2b pd2b 0 {vdd}
vpd3 pd3 0 0
vpd3b pd3b 0 {vdd}
vphi0 phi0 0 {vdd}
vphi1 phi1 0 {vdd}
vphi2 phi2 0 {vdd}
vphi3 phi3 0 {vdd}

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

* pad with its back termination and the line's dc resistance
rterm pad vdd {50*rscale}
xpad pad vdd 0 pad
rline pad quiet 56.0
rrep rep vdd {100*rscale}

.options klu
.op
.tran 5p {stop} 0 {step}
.save i(vsense_pad)
.end

