replica network: the current into the replica node at the hybrid codes of the echo sweep
.include corner.inc
.param hyb_code=16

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

* hybrid code for the operating point, changed by the sweeps below
vhyb0 hyb0 0 {vdd*(hyb_code-2*floor(hyb_code/2))}
vhyb1 hyb1 0 {vdd*(floor(hyb_code/2)-2*floor(hyb_code/4))}
vhyb2 hyb2 0 {vdd*(floor(hyb_code/4)-2*floor(hyb_code/8))}
vhyb3 hyb3 0 {vdd*(floor(hyb_code/8)-2*floor(hyb_code/16))}
vhyb4 hyb4 0 {vdd*(floor(hyb_code/16)-2*floor(hyb_code/32))}

* current into rep, the pad side held by its network and the line's dc resistance
* the filter carries the slicer's 2 ff input capacitance
ipad 0 pad dc -0.004
irep 0 rep dc -0.001 ac 1
rterm pad vdd {50*rscale}
xpad pad vdd 0 pad
rline pad vdd 56.0
xhybrid pad rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd vref hyb_p hyb_n 0 hybrid
xlpf hyb_p hyb_n vb_bc lpf_p lpf_n vdd 0 lpf
cslp lpf_p 0 2e-15
csln lpf_n 0 2e-15
cw_hyb_p hyb_p 0 {cwire}
cw_hyb_n hyb_n 0 {cwire}
cw_lpf_p lpf_p 0 {cwire}
cw_lpf_n lpf_n 0 {cwire}
cw_rep rep 0 {cwire}

.op
.control
set appendwrite
* alter takes no parameter, so the code levels come from the supply source
let high = @vdd[dc]
* code 0
alter vhyb0 dc = 0
alter vhyb1 dc = 0
alter vhyb2 dc = 0
alter vhyb3 dc = 0
alter vhyb4 dc = 0
ac dec 10 10meg 200meg
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
ac lin 200 200meg 40g
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
* code 8
alter vhyb0 dc = 0
alter vhyb1 dc = 0
alter vhyb2 dc = 0
alter vhyb3 dc = $&high
alter vhyb4 dc = 0
ac dec 10 10meg 200meg
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
ac lin 200 200meg 40g
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
* code 16
alter vhyb0 dc = 0
alter vhyb1 dc = 0
alter vhyb2 dc = 0
alter vhyb3 dc = 0
alter vhyb4 dc = $&high
ac dec 10 10meg 200meg
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
ac lin 200 200meg 40g
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
* code 24
alter vhyb0 dc = 0
alter vhyb1 dc = 0
alter vhyb2 dc = 0
alter vhyb3 dc = $&high
alter vhyb4 dc = $&high
ac dec 10 10meg 200meg
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
ac lin 200 200meg 40g
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
* code 31
alter vhyb0 dc = $&high
alter vhyb1 dc = $&high
alter vhyb2 dc = $&high
alter vhyb3 dc = $&high
alter vhyb4 dc = $&high
ac dec 10 10meg 200meg
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
ac lin 200 200meg 40g
write replica_ac.raw v(rep) v(hyb_p) v(hyb_n)
.endc
.end
