slicer offset search with the forward signal off, the logic's OFFSET walk and a test-input staircase
.include corner.inc
.include slicer_mc_cells.inc
.include slicer_mc_start_off.inc
.param step=4p
.param op_only=0
.param estimate=0
.param period=500p
.param first_edge=120p
.param clock_edge=15p
.param estimate_at=20p
.param change_after_fall=75p
.param max_walk=66
.param ramp_cycles=16
.param test_bias={vdd*210/294}

* rails and reference
vdrv vdd_drv 0 {vdd}
vdig vdd_dig 0 {vdd}
vvref vref_src 0 0.35
rvref vref_src vref 1k

* enables, hybrid code 15 and phase 1, through 1 kohm as the logic drives them
ven_fc0 en_fc0_src 0 0
ren_fc0 en_fc0_src en_fc0 1k
ven_fc1 en_fc1_src 0 0
ren_fc1 en_fc1_src en_fc1 1k
ven_fc2 en_fc2_src 0 0
ren_fc2 en_fc2_src en_fc2 1k
ven_fc3 en_fc3_src 0 0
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

* offset code at mid scale, set by the walk below
vofs5 ofs5_src 0 0
rofs5 ofs5_src ofs5 1k
vofs4 ofs4_src 0 0
rofs4 ofs4_src ofs4 1k
vofs3 ofs3_src 0 0
rofs3 ofs3_src ofs3 1k
vofs2 ofs2_src 0 0
rofs2 ofs2_src ofs2 1k
vofs1 ofs1_src 0 0
rofs1 ofs1_src ofs1 1k
vofs0 ofs0_src 0 0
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

* pad with its back termination; with the forward tails off the pad is static and the filter
* input sits at the hybrid's bias, so the line is left out and the far end's termination stands in
rterm pad vdd_drv {50*rscale}
xpad pad vdd_drv 0 pad
vquiet quiet 0 0.7
rfar pad quiet 50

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

* test input at the filter input, at the hybrid's own bias until the staircase
vtestp testp 0 {test_bias}
vtestn testn 0 {test_bias}
rtestp testp hyb_p 200
rtestn testn hyb_n 200

* the operating point leaves the slicer's sr latch balanced between its states, and resolving
* it during the first decision breaks the 4 ps step, so it starts at a zero
.nodeset v(xslicer.q)=0 v(xslicer.qb)={vdd} v(xslicer.qm)={vdd} v(xslicer.qbm)={vdd}
.nodeset v(bc_dec)=0 v(dec_b)={vdd}

* gear converges at 4 ps steps where trap fails during regeneration
.options method=gear
.save v(ck_slicer) v(bc_dec) v(lpf_p) v(lpf_n) v(testp) v(testn)
+ v(ofs0) v(ofs1) v(ofs2) v(ofs3) v(ofs4) v(ofs5)

.csparam op_only={op_only}
.csparam supply={vdd}
.csparam estimate={estimate}
.csparam test_bias={test_bias}
.csparam period={period}
.csparam estimate_at={estimate_at}
.csparam tstep={step/4}
.csparam tmax={step}
.csparam tnext={first_edge+period/2+change_after_fall}
.csparam max_walk={max_walk}
.csparam ramp_cycles={ramp_cycles}
.csparam tstop={first_edge+period/2+change_after_fall+(max_walk+ramp_cycles+2)*period}

* with the forward signal off the circuit is static and noiseless, so one slicer cycle stands for
* the 64 equal decisions of a step. the walk starts from an estimate (the filter's output offset at
* the operating point and the slicer's input-pair mismatch) and stops at its first reversal. the
* logic, starting at mid scale, dithers on the same two codes and ends on the one farther from mid
* scale, so the test input is stepped there. codes change inside precharge, 75 ps after the clock falls.
.control
* with op_only set, the operating point alone, the start of every later run at this corner
if op_only eq 1
  save all
  op
  write start.raw all
  quit
end

define bitof(x, k) floor(x / 2^k) - 2 * floor(x / 2^(k + 1))
stop when time > $&estimate_at
tran $&tstep $&tstop 0 $&tmax

* first code from the operating point
let code = floor(-(v(lpf_p)[0] - v(lpf_n)[0] + estimate) / 2.6e-3 + 0.5)
if code gt 31
  let code = 31
end
if code lt -31
  let code = -31
end
let mag = abs(code)
let sgn = 0
if code lt 0
  let sgn = supply
end
alter vofs5 dc = $&sgn
let lvl = supply * bitof(mag, 0)
alter vofs0 dc = $&lvl
let lvl = supply * bitof(mag, 1)
alter vofs1 dc = $&lvl
let lvl = supply * bitof(mag, 2)
alter vofs2 dc = $&lvl
let lvl = supply * bitof(mag, 3)
alter vofs3 dc = $&lvl
let lvl = supply * bitof(mag, 4)
alter vofs4 dc = $&lvl

* walk, a one steps the code down; a transient that ngspice gave up on stops short of its
* break, and quitting there leaves no raw file while the log tells why
let dir = 0
let limit = 0
let steps = 0
let prevcode = code
let prevdec = 0
while steps lt max_walk
  delete all
  stop when time > $&tnext
  resume
  let last = length(time) - 1
  if time[last] lt tnext
    quit
  end
  let tnext = tnext + period
  let dec = v(bc_dec)[last]
  let want = 1
  if dec gt supply / 2
    let want = -1
  end
  if dir ne 0
    if want ne dir
      break
    end
  end
  if want * code gt 30.5
    let limit = 1
    break
  end
  let prevcode = code
  let prevdec = dec
  let code = code + want
  let dir = want
  let mag = abs(code)
  let sgn = 0
  if code lt 0
    let sgn = supply
  end
  alter vofs5 dc = $&sgn
  let lvl = supply * bitof(mag, 0)
  alter vofs0 dc = $&lvl
  let lvl = supply * bitof(mag, 1)
  alter vofs1 dc = $&lvl
  let lvl = supply * bitof(mag, 2)
  alter vofs2 dc = $&lvl
  let lvl = supply * bitof(mag, 3)
  alter vofs3 dc = $&lvl
  let lvl = supply * bitof(mag, 4)
  alter vofs4 dc = $&lvl
  let steps = steps + 1
end

* the logic's final code
let first = dec
if limit eq 0
  if abs(prevcode) gt abs(code)
    let code = prevcode
    let first = prevdec
    let mag = abs(code)
    let sgn = 0
    if code lt 0
      let sgn = supply
    end
    alter vofs5 dc = $&sgn
    let lvl = supply * bitof(mag, 0)
    alter vofs0 dc = $&lvl
    let lvl = supply * bitof(mag, 1)
    alter vofs1 dc = $&lvl
    let lvl = supply * bitof(mag, 2)
    alter vofs2 dc = $&lvl
    let lvl = supply * bitof(mag, 3)
    alter vofs3 dc = $&lvl
    let lvl = supply * bitof(mag, 4)
    alter vofs4 dc = $&lvl
  end
end

* test input in steps away from the zero-input decision until it flips; the steps double after
* the first six, so that a threshold far off is still reached
let away = 1
if first gt supply / 2
  let away = -1
end
let then = first gt supply / 2
let level = 0
let stride = 0.5e-3
let count = 0
while count lt ramp_cycles
  if count ge 6
    let stride = 2 * stride
  end
  let level = level + away * stride
  let side = test_bias + level / 2
  alter vtestp dc = $&side
  let side = test_bias - level / 2
  alter vtestn dc = $&side
  delete all
  stop when time > $&tnext
  resume
  let last = length(time) - 1
  if time[last] lt tnext
    quit
  end
  let tnext = tnext + period
  let dec = v(bc_dec)[last]
  let count = count + 1
  let now = dec gt supply / 2
  if now ne then
    break
  end
end
write search.raw v(ck_slicer) v(bc_dec) v(lpf_p) v(lpf_n) v(testp) v(testn) v(ofs0) v(ofs1) v(ofs2) v(ofs3) v(ofs4) v(ofs5)
* quit before batch mode resumes the stopped transient and overwrites the raw file
quit
.endc
.end
