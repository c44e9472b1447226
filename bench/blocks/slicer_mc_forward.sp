slicer bench with the forward signal on, at the offset code of one seed's search
.include corner.inc
.include slicer_mc_cells.inc
.include slicer_mc_forward.inc
.include slicer_mc_start_on.inc
.param step=6p
.param op_only=0
.param code=0
.param period=500p
.param first_edge=290p
.param clock_edge=15p
.param estimate_at=20p
.param stop=1.125n

* rails and reference
vdrv vdd_drv 0 {vdd}
vdig vdd_dig 0 {vdd}
vvref vref_src 0 0.35
rvref vref_src vref 1k

* forward and back channel enabled, hybrid code 15 and phase 1, through 1 kohm as the logic drives them
ven_fc0 en_fc0_src 0 {vdd}
ren_fc0 en_fc0_src en_fc0 1k
ven_fc1 en_fc1_src 0 {vdd}
ren_fc1 en_fc1_src en_fc1 1k
ven_fc2 en_fc2_src 0 {vdd}
ren_fc2 en_fc2_src en_fc2 1k
ven_fc3 en_fc3_src 0 {vdd}
ren_fc3 en_fc3_src en_fc3 1k
ven_ck en_ck_src 0 {vdd}
ren_ck en_ck_src en_ck 1k
ven_bc en_bc_src 0 {vdd}
ren_bc en_bc_src en_bc 1k
vhyb0 hyb0_src 0 {vdd}
rhyb0 hyb0_src hyb0 1k
vhyb1 hyb1_src 0 {vdd}
rhyb1 hyb1_src hyb1 1k
vhyb2 hyb2_src 0 {vdd}
rhyb2 hyb2_src hyb2 1k
vhyb3 hyb3_src 0 {vdd}
rhyb3 hyb3_src hyb3 1k
vhyb4 hyb4_src 0 0
rhyb4 hyb4_src hyb4 1k
vsel0 sel0_src 0 {vdd}
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 0
rsel1 sel1_src sel1 1k
vsel2 sel2_src 0 0
rsel2 sel2_src sel2 1k

* offset code, set after the operating point so that every run shares it
vofs5 ofs5_src 0 pwl(0 0 {estimate_at} 0 {estimate_at+10p} {code<0 ? vdd : 0})
rofs5 ofs5_src ofs5 1k
vofs4 ofs4_src 0 pwl(0 0 {estimate_at} 0 {estimate_at+10p} {vdd*(floor(abs(code)/16)-2*floor(abs(code)/32))})
rofs4 ofs4_src ofs4 1k
vofs3 ofs3_src 0 pwl(0 0 {estimate_at} 0 {estimate_at+10p} {vdd*(floor(abs(code)/8)-2*floor(abs(code)/16))})
rofs3 ofs3_src ofs3 1k
vofs2 ofs2_src 0 pwl(0 0 {estimate_at} 0 {estimate_at+10p} {vdd*(floor(abs(code)/4)-2*floor(abs(code)/8))})
rofs2 ofs2_src ofs2 1k
vofs1 ofs1_src 0 pwl(0 0 {estimate_at} 0 {estimate_at+10p} {vdd*(floor(abs(code)/2)-2*floor(abs(code)/4))})
rofs1 ofs1_src ofs1 1k
vofs0 ofs0_src 0 pwl(0 0 {estimate_at} 0 {estimate_at+10p} {vdd*(floor(abs(code)/1)-2*floor(abs(code)/2))})
rofs0 ofs0_src ofs0 1k

* the selected 2 GHz phase; the other seven are held low to save time steps, since they
* reach the slicer only through the selector's off gates
vck0 ck0_src 0 0
rck0 ck0_src ck0 50
vck1 ck1_src 0 pulse(0 {vdd} {first_edge} {clock_edge} {clock_edge} {period/2-clock_edge} {period})
rck1 ck1_src ck1 50
vck2 ck2_src 0 0
rck2 ck2_src ck2 50
vck3 ck3_src 0 0
rck3 ck3_src ck3 50
vck4 ck4_src 0 0
rck4 ck4_src ck4 50
vck5 ck5_src 0 0
rck5 ck5_src ck5 50
vck6 ck6_src 0 0
rck6 ck6_src ck6 50
vck7 ck7_src 0 0
rck7 ck7_src ck7 50

* pad with its back termination, and the data line alone on the ladder's uncoupled line, a
* quarter of the matrix, to a silent far end at mid level; against the coupled ladder it moves
* the common mode at the filter input by at most 0.46 mV of its 194 mVpp (seeds 1 and 2 at tt);
* the forward currents into the pad and the replica are on slicer_mc_forward.inc
rterm pad vdd_drv {50*rscale}
xpad pad vdd_drv 0 pad
vquiet quiet 0 0.7
xline pad far_dq 0 channel_line
xfar far_dq far_ck far_hyb far_drive quiet 0 farend
vfar far_drive 0 1

* unused lines of the bias block, which is on slicer_mc_cells.inc, loaded as tail gates
cload_vb_fc0 vb_fc0 0 10f
cload_vb_fc1 vb_fc1 0 10f
cload_vb_fc2 vb_fc2 0 10f
cload_vb_fc3 vb_fc3 0 10f
cload_vb_pre vb_pre 0 10f
cload_vb_ck vb_ck 0 10f
cload_vb_mux vb_mux 0 10f
cload_vb_ckbuf vb_ckbuf 0 10f

* hybrid, filter, slicer and bias block on slicer_mc_cells.inc, then the phase selector and the logic's input
xphmux ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 sel2 sel1 sel0 ck_slicer vdd_dig 0 phmux
nloadp dec_b bc_dec vdd_dig vdd_dig pmos_lvt l=20n nfin=2
nloadn dec_b bc_dec 0 0 nmos_lvt l=20n nfin=2
cload bc_dec 0 1f
cw_rep rep 0 {cwire}
cw_hyb_p hyb_p 0 {cwire}
cw_hyb_n hyb_n 0 {cwire}
cw_lpf_p lpf_p 0 {cwire}
cw_lpf_n lpf_n 0 {cwire}
cw_ck_slicer ck_slicer 0 {cwire}
cw_vb_bc vb_bc 0 {cwire}

* the operating point leaves the slicer's sr latch balanced between its states, and resolving
* it during the first decision breaks the step, so it starts at a zero
.nodeset v(xslicer.q)=0 v(xslicer.qb)={vdd} v(xslicer.qm)={vdd} v(xslicer.qbm)={vdd}
.nodeset v(bc_dec)=0 v(dec_b)={vdd}

* gear converges where trap fails during regeneration. the forward edges set most time points
* through the truncation error; reltol 2e-3 takes a quarter of the iterations away and moved no
* offset by more than 0.006 mV, and the nominal run shares it
.options method=gear reltol=2e-3
.save v(ck_slicer) v(bc_dec) v(lpf_p) v(lpf_n) v(ofs0) v(ofs1) v(ofs2) v(ofs3) v(ofs4) v(ofs5)
.csparam op_only={op_only}
.csparam tstep={step/4}
.csparam tmax={step}
.csparam tstop={stop}

.control
* with op_only set, the operating point alone, the start of every later run at this corner
if op_only eq 1
  save all
  op
  write start.raw all
  quit
end
tran $&tstep $&tstop 0 $&tmax
write forward.raw v(ck_slicer) v(bc_dec) v(lpf_p) v(lpf_n) v(ofs0) v(ofs1) v(ofs2) v(ofs3) v(ofs4) v(ofs5)
quit
.endc
.end
