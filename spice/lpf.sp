.subckt lpf inp inn vb outp outn vdd vss

* input pole
rina inp ip {1.5k*rscale}  $ with cina, a third pole near 7 ghz for the 8 ghz rejection at ff
rinb inn in {1.5k*rscale}  $ matches rina
cina ip vss {15f*cscale}   $ with rina
cinb in vss {15f*cscale}   $ matches cina

* first integrator
ntail1 t1 vb vss vss nmos_lvt l=20n nfin=14    $ about 0.26 ma at 0.2 v tail headroom
n1a s1n ip t1 vss nmos_slvt l=20n nfin=22      $ 6 ua per fin for the highest gm/id
n1b s1p in t1 vss nmos_slvt l=20n nfin=22      $ matches n1a
nl1a s1p pg1 vdd vdd pmos_lvt l=20n nfin=24    $ carries half of ntail1 and ntailf at about 0.2 v drop
nl1b s1n pg1 vdd vdd pmos_lvt l=20n nfin=24    $ matches nl1a
r1a s1p cm1 {1.85k*rscale}                     $ sets the stage gain with the device output conductance
r1b s1n cm1 {1.85k*rscale}                     $ matches r1a, centre tap senses the common mode
c1a s1p vss {152f*cscale}                      $ first pole, sets f0 with c2a
c1b s1n vss {152f*cscale}                      $ matches c1a

* second integrator
ntail2 t2 vb vss vss nmos_lvt l=20n nfin=14    $ same as ntail1
n2a outn s1p t2 vss nmos_slvt l=20n nfin=22    $ same as n1a
n2b outp s1n t2 vss nmos_slvt l=20n nfin=22    $ matches n2a
nl2a outp pg vdd vdd pmos_lvt l=20n nfin=19    $ carries half of ntail2 at about 0.2 v drop
nl2b outn pg vdd vdd pmos_lvt l=20n nfin=19    $ matches nl2a
r2a outp cm {1.85k*rscale}                     $ same as r1a
r2b outn cm {1.85k*rscale}                     $ matches r2a
c2a outp vss {152f*cscale}                     $ second pole, the slicer adds about 2 ff
c2b outn vss {152f*cscale}                     $ matches c2a

* loop feedback
ntailf tf vb vss vss nmos_lvt l=20n nfin=3     $ loop gain near 1 for q near 0.7
nfa s1p outp tf vss nmos_slvt l=20n nfin=5     $ low current density like the main pairs
nfb s1n outn tf vss nmos_slvt l=20n nfin=5     $ matches nfa

* common-mode reference
rref1 vdd ref {35k*rscale}   $ ref at 0.75 vdd, about 5 ua
rref2 ref vss {105k*rscale}  $ with rref1
cref ref vss {50f*cscale}    $ quiets the divider

* common-mode feedback, one loop per stage
ntailc1 tc1 vb vss vss nmos_lvt l=20n nfin=2  $ 40 ua is enough for the slow cm loop
nc1a vdd cm1 tc1 vss nmos_slvt l=20n nfin=3   $ sense side
nc1b pg1 ref tc1 vss nmos_slvt l=20n nfin=3   $ matches nc1a
nd1 pg1 pg1 vdd vdd pmos_lvt l=20n nfin=2     $ mirror into nl1a and nl1b, ratio 12
ntailc2 tc2 vb vss vss nmos_lvt l=20n nfin=2  $ same as ntailc1
nc2a vdd cm tc2 vss nmos_slvt l=20n nfin=3    $ sense side
nc2b pg ref tc2 vss nmos_slvt l=20n nfin=3    $ matches nc2a
nd2 pg pg vdd vdd pmos_lvt l=20n nfin=2       $ mirror into nl2a and nl2b

* wiring
cw1 t1 vss {cwire}
cw2 t2 vss {cwire}
cw3 tf vss {cwire}
cw4 tc1 vss {cwire}
cw5 tc2 vss {cwire}
cw6 cm1 vss {cwire}
cw7 cm vss {cwire}
cw8 pg1 vss {cwire}
cw9 pg vss {cwire}
cw10 ref vss {cwire}
cw11 s1p vss {cwire}
cw12 s1n vss {cwire}
cw13 ip vss {cwire}
cw14 in vss {cwire}
.ends lpf
