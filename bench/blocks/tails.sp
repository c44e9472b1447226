tails, the forward path's tail currents from the bias block
.include corner.inc

.param vref=0.35
.param post=3
.param clocked=1
.param wake=0
.param zero=0
.param tstep=1p
.param tstop=3.45n
.param tmax=1p

vdig vdd_dig 0 {vdd}
vdrv vdd_drv 0 {vdd}
vbiassupply vdd_bias 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* enables and post taps as the logic drives them; with wake set, the forward groups wake one word apart
ven_fc0 en_fc0_src 0 pwl(0 {vdd*(1-wake)} 2n {vdd*(1-wake)} 2.02n {vdd})
ren_fc0 en_fc0_src en_fc0 1k
ven_fc1 en_fc1_src 0 pwl(0 {vdd*(1-wake)} 4n {vdd*(1-wake)} 4.02n {vdd})
ren_fc1 en_fc1_src en_fc1 1k
ven_fc2 en_fc2_src 0 pwl(0 {vdd*(1-wake)} 6n {vdd*(1-wake)} 6.02n {vdd})
ren_fc2 en_fc2_src en_fc2 1k
ven_fc3 en_fc3_src 0 pwl(0 {vdd*(1-wake)} 8n {vdd*(1-wake)} 8.02n {vdd})
ren_fc3 en_fc3_src en_fc3 1k
ven_ck en_ck_src 0 {vdd}
ren_ck en_ck_src en_ck 1k
ven_bc en_bc_src 0 {vdd}
ren_bc en_bc_src en_bc 1k
vpost2 post2_src 0 {vdd*floor(post/4)}
rpost2 post2_src post2 1k
vpost1 post1_src 0 {vdd*(floor(post/2) - 2*floor(post/4))}
rpost1 post1_src post1 1k
vpost0 post0_src 0 {vdd*(post - 2*floor(post/2))}
rpost0 post0_src post0 1k

xbias vref en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc
+ vb_mux vb_ckbuf vdd_bias 0 bias

* the filter itself loads vb_bc, its inputs on the hybrid's outputs
xlpf hyb_p hyb_n vb_bc lpf_p lpf_n vdd_dig 0 lpf

* quadrature clocks, phi0 alone high at the start; clocked=0 holds them there
vck0 ck_src0 0 pulse({vdd} {vdd*(1-clocked)} 75p 15p 15p 110p 250p)
rck0 ck_src0 ck4g_in0 50
vck1 ck_src1 0 pulse(0 {vdd*clocked} 12.5p 15p 15p 110p 250p)
rck1 ck_src1 ck4g_in1 50
vck2 ck_src2 0 pulse(0 {vdd*clocked} 75p 15p 15p 110p 250p)
rck2 ck_src2 ck4g_in2 50
vck3 ck_src3 0 pulse({vdd} {vdd*(1-clocked)} 12.5p 15p 15p 110p 250p)
rck3 ck_src3 ck4g_in3 50
xckbuf4g ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3 phi0 phi1 phi2 phi3 ckq0 ckq1 ckq2 ckq3 vb_ckbuf vdd_dig 0 ckbuf4g

* segment data from the serializer's output stage, about 1.5 kohm, so the mux output runs two ui
* high and two ui low; zero=1 holds every segment low, a long run of zeros on main and post
vd0 d0_src 0 {vdd*(1-zero)}
rd0 d0_src d0 1.5k
vdb0 db0_src 0 {vdd*zero}
rdb0 db0_src db0 1.5k
vd1 d1_src 0 {vdd*(1-zero)}
rd1 d1_src d1 1.5k
vdb1 db1_src 0 {vdd*zero}
rdb1 db1_src db1 1.5k
vd2 d2_src 0 0
rd2 d2_src d2 1.5k
vdb2 db2_src 0 {vdd}
rdb2 db2_src db2 1.5k
vd3 d3_src 0 0
rd3 d3_src d3 1.5k
vdb3 db3_src 0 {vdd}
rdb3 db3_src db3 1.5k

xmain d0 d1 d2 d3 db0 db1 db2 db3 phi0 phi1 phi2 phi3 vb_mux main_p main_n vdd_dig 0 mux4cml
xpost d0 d1 d2 d3 db0 db1 db2 db3 phi1 phi2 phi3 phi0 vb_mux post_p post_n vdd_dig 0 mux4cml
xpremain main_p main_n vb_pre mp mn vdd_drv 0 predrv
xprepost post_p post_n vb_pre pp pn vdd_drv 0 predrv
xdriver mp mn pp pn post2 post1 post0 vb_fc0 vb_fc1 vb_fc2 vb_fc3 pad_dq dum_drv vdd_drv 0 driver size=4
xreplica mp mn pp pn post2 post1 post0 vb_fc0 vb_fc1 vb_fc2 vb_fc3 rep dum_rep vdd_drv 0 driver size=1
xfwdclk ckq0 ckq2 vb_ck vb_ckbuf pad_ck vdd_drv 0 fwdclk

* terminations and pads as in the slice
rterm pad_dq vdd_drv {50*rscale}
rdum_drv dum_drv vdd_drv {25*rscale}
rdum_rep dum_rep vdd_drv {100*rscale}
xpad_dq pad_dq vdd_drv 0 pad
xpad_ck pad_ck vdd_drv 0 pad

* the hybrid at code 16 loads the replica
vhyb4 hyb4_src 0 {vdd}
rhyb4 hyb4_src hyb4 1k
vhyb3 hyb3_src 0 0
rhyb3 hyb3_src hyb3 1k
vhyb2 hyb2_src 0 0
rhyb2 hyb2_src hyb2 1k
vhyb1 hyb1_src 0 0
rhyb1 hyb1_src hyb1 1k
vhyb0 hyb0_src 0 0
rhyb0 hyb0_src hyb0 1k
xhybrid pad_dq rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd_drv vref hyb_p hyb_n 0 hybrid

* a 15 ps line of three sections to the far end, 50 ohm to a quiet 0.7 V and 150 fF
vquiet quiet 0 0.7
ldq0 pad_dq line_dq0 250p
cdq0 line_dq0 0 100f
ldq1 line_dq0 line_dq1 250p
cdq1 line_dq1 0 100f
ldq2 line_dq1 line_dq2 250p
cdq2 line_dq2 0 100f
rfar_dq line_dq2 quiet 50
cfar_dq line_dq2 0 150f
lck0 pad_ck line_ck0 250p
cck0 line_ck0 0 100f
lck1 line_ck0 line_ck1 250p
cck1 line_ck1 0 100f
lck2 line_ck1 line_ck2 250p
cck2 line_ck2 0 100f
rfar_ck line_ck2 quiet 50
cfar_ck line_ck2 0 150f

cw_main_p main_p 0 {cwire}
cw_main_n main_n 0 {cwire}
cw_post_p post_p 0 {cwire}
cw_post_n post_n 0 {cwire}
cw_mp mp 0 {cwire}
cw_mn mn 0 {cwire}
cw_pp pp 0 {cwire}
cw_pn pn 0 {cwire}
cw_rep rep 0 {cwire}
cw_hyb_p hyb_p 0 {cwire}
cw_hyb_n hyb_n 0 {cwire}
cw_lpf_p lpf_p 0 {cwire}
cw_lpf_n lpf_n 0 {cwire}
cw_phi0 phi0 0 {cwire}
cw_phi1 phi1 0 {cwire}
cw_phi2 phi2 0 {cwire}
cw_phi3 phi3 0 {cwire}
cw_ckq0 ckq0 0 {cwire}
cw_ckq1 ckq1 0 {cwire}
cw_ckq2 ckq2 0 {cwire}
cw_ckq3 ckq3 0 {cwire}
cw_vb_fc0 vb_fc0 0 {cwire}
cw_vb_fc1 vb_fc1 0 {cwire}
cw_vb_fc2 vb_fc2 0 {cwire}
cw_vb_fc3 vb_fc3 0 {cwire}
cw_vb_pre vb_pre 0 {cwire}
cw_vb_ck vb_ck 0 {cwire}
cw_vb_bc vb_bc 0 {cwire}
cw_vb_mux vb_mux 0 {cwire}
cw_vb_ckbuf vb_ckbuf 0 {cwire}

.options method=gear
.op
.tran {tstep} {tstop} 0 {tmax}
.save @n.xmain.ntail[ids] @n.xpost.ntail[ids] @n.xpremain.ntail[ids] @n.xprepost.ntail[ids]
+ @n.xdriver.xcell3.ntail[ids] @n.xdriver.xcell0.ntail[ids] @n.xdriver.xcell7.ntail[ids]
+ @n.xdriver.xcell11.ntail[ids] @n.xdriver.xcell15.ntail[ids] @n.xreplica.xcell3.ntail[ids]
+ @n.xreplica.xcell0.ntail[ids] @n.xfwdclk.nbuftail[ids] @n.xfwdclk.xcell.ntail[ids] @n.xckbuf4g.ndtail[ids]
+ i(vbiassupply) @n.xbias.ndbc[ids] @n.xbias.nmbc[vdssat] @n.xbias.nmfc0[vdssat] @n.xbias.nmfc1[vdssat]
+ @n.xbias.nmfc2[vdssat] @n.xbias.nmfc3[vdssat] @n.xbias.nmck[vdssat] @n.xbias.nmlpre[vdssat]
+ @n.xbias.nmmux[vdssat] @n.xbias.nmckbuf[vdssat]
+ v(vb_fc0) v(vb_fc1) v(vb_fc2) v(vb_fc3) v(vb_pre) v(vb_ck) v(vb_bc) v(vb_mux) v(vb_ckbuf)
+ v(pad_dq) v(pad_ck)
+ v(lpf_p) v(lpf_n) v(xlpf.ref) v(xlpf.x2) v(xlpf.tc2) @n.xlpf.nc2b[vdssat]
+ v(rep) v(xreplica.xcell3.srcm) @n.xreplica.xcell3.nmn[vdssat] @n.xreplica.xcell3.nmn[ids]
.end
