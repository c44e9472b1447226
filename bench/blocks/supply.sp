slice supply network: package, decoupling, pads, line and far end, without the transistors
.include corner.inc
* ideal_rails=1 takes the package out, for the difference that the rails make
.param ideal_rails=0

* package shared by three slices, or ideal rails
.if (ideal_rails == 0)
xpackage vdd_drv vdd_dig vss nb1_vdd nb1_vss nb2_vdd nb2_vss package
.else
vrail_vdd_drv vdd_drv 0 {vdd}
vrail_vdd_dig vdd_dig 0 {vdd}
vrail_vss vss 0 0
vrail_nb1_vdd nb1_vdd 0 {vdd}
vrail_nb1_vss nb1_vss 0 0
vrail_nb2_vdd nb2_vdd 0 {vdd}
vrail_nb2_vss nb2_vss 0 0
.endif

* the slice's decoupling, as spice/slice.sp places it
xdecap_drv vdd_drv vss decap c=324p
xdecap_dig vdd_dig vss decap c=54p

* pads with their back terminations, line and far end
rterm_dq pad_dq vdd_drv {50*rscale}
cpad_dq pad_dq vss {150f*cscale}
rterm_ck pad_ck vdd_drv {50*rscale}
cpad_ck pad_ck vss {150f*cscale}
xchannel pad_dq nb1_near nb2_near pad_ck fe_dq nb1_far nb2_far fe_ck 0 channel
xfarend fe_dq fe_ck fe_hyb drive fe_quiet 0 farend
vquiet fe_quiet 0 {vdd}
vdrive drive 0 1
vnbquiet nb_quiet 0 {vdd}

* neighbours, current-mode like the slice
rnbterm1 nb1_near nb1_vdd 50
cnbpad1 nb1_near 0 150f
rnbfar1 nb1_far nb_quiet 50
cnbfarpad1 nb1_far 0 150f
rnbterm2 nb2_near nb2_vdd 50
cnbpad2 nb2_near 0 150f
rnbfar2 nb2_far nb_quiet 50
cnbfarpad2 nb2_far 0 150f

* every current that the lane draws through the package, each entering its first node
* a driver's current into its pad is taken from its dummy, which draws it from vdd_drv instead
idq0 vss pad_dq dc 0 ac 0
idq1 vdd_drv vss dc 0 ac 0
ick0 vss pad_ck dc 0 ac 0
ick1 vdd_drv vss dc 0 ac 0
inb10 nb1_vss nb1_near dc 0 ac 0
inb20 nb2_vss nb2_near dc 0 ac 0
isupply10 nb1_vdd nb1_vss dc 0 ac 0
isupply20 nb2_vdd nb2_vss dc 0 ac 0

* one low and one high sweep for each current alone, appended to supply_ac.raw
* the operating point gives the batch run its own raw file
.op
.control
set appendwrite
alter idq0 acmag = 1
alter idq1 acmag = 1
alter ick0 acmag = 0
alter ick1 acmag = 0
alter inb10 acmag = 0
alter inb20 acmag = 0
alter isupply10 acmag = 0
alter isupply20 acmag = 0
ac dec 10 10meg 200meg
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
ac lin 200 200meg 40g
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
alter idq0 acmag = 0
alter idq1 acmag = 0
alter ick0 acmag = 1
alter ick1 acmag = 1
alter inb10 acmag = 0
alter inb20 acmag = 0
alter isupply10 acmag = 0
alter isupply20 acmag = 0
ac dec 10 10meg 200meg
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
ac lin 200 200meg 40g
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
alter idq0 acmag = 0
alter idq1 acmag = 0
alter ick0 acmag = 0
alter ick1 acmag = 0
alter inb10 acmag = 1
alter inb20 acmag = 0
alter isupply10 acmag = 0
alter isupply20 acmag = 0
ac dec 10 10meg 200meg
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
ac lin 200 200meg 40g
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
alter idq0 acmag = 0
alter idq1 acmag = 0
alter ick0 acmag = 0
alter ick1 acmag = 0
alter inb10 acmag = 0
alter inb20 acmag = 1
alter isupply10 acmag = 0
alter isupply20 acmag = 0
ac dec 10 10meg 200meg
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
ac lin 200 200meg 40g
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
alter idq0 acmag = 0
alter idq1 acmag = 0
alter ick0 acmag = 0
alter ick1 acmag = 0
alter inb10 acmag = 0
alter inb20 acmag = 0
alter isupply10 acmag = 1
alter isupply20 acmag = 0
ac dec 10 10meg 200meg
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
ac lin 200 200meg 40g
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
alter idq0 acmag = 0
alter idq1 acmag = 0
alter ick0 acmag = 0
alter ick1 acmag = 0
alter inb10 acmag = 0
alter inb20 acmag = 0
alter isupply10 acmag = 0
alter isupply20 acmag = 1
ac dec 10 10meg 200meg
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
ac lin 200 200meg 40g
write supply_ac.raw v(fe_hyb) v(vdd_drv) v(vss)
.endc
.end
