.subckt lpf inp inn vb outp outn vdd vss

* input pole
rina inp ip {1.5k*rscale}  $ with cina, a third pole near 5 ghz for the 8 ghz rejection at ff
rinb inn in {1.5k*rscale}  $ matches rina
cina ip vss {15f*cscale}   $ with rina
cinb in vss {15f*cscale}   $ matches cina

* first integrator
* vb carries 6.25 ua per fin, so every tail here runs at that density
ntail1 t1 vb vss vss nmos_lvt l=20n nfin=14    $ about 84 ua, the same as ntailf
n1a s1n ip t1 vss nmos_lvt l=20n nfin=126      $ about 0.35 ua per fin, weak inversion, so its gm equals that of nfa at every corner; 126 fins for the offset
n1b s1p in t1 vss nmos_lvt l=20n nfin=126      $ matches n1a
nl1a s1p x1 vdd vdd pmos_lvt l=20n nfin=40     $ carries what r1a does not, about 30 ua at tt; 40 fins for the offset
nl1b s1n x1 vdd vdd pmos_lvt l=20n nfin=40     $ matches nl1a
r1a vdd s1p {4.2k*rscale}                      $ load, and about two thirds of the dc current, so nl1a adds little offset
r1b vdd s1n {4.2k*rscale}                      $ matches r1a
rs1a s1p cm1 {60k*rscale}                      $ common-mode sense, light against r1a
rs1b s1n cm1 {60k*rscale}                      $ matches rs1a
* gate capacitance falls at ss and rises at ff, against cscale, so each stage splits its
* capacitance 40/60 between a capacitor and a gate and keeps it within a few percent
c1a s1p vss {203.4f*cscale}                    $ with nmc1a, about ten times the second time constant, so q stays near 1 at a loop gain near 12
nmc1a vss s1p vss vss nmos_lvt l=20n nfin=4947 $ gate capacitance, 307 ff at 0.5 v
c1b s1n vss {203.4f*cscale}                    $ matches c1a
nmc1b vss s1n vss vss nmos_lvt l=20n nfin=4947 $ matches nmc1a

* second integrator
ntail2 t2 vb vss vss nmos_lvt l=20n nfin=17    $ about 0.1 ma, more than the loads carry at ff so the common-mode loop keeps control
n2a outn s1p t2 vss nmos_slvt l=20n nfin=66    $ weak inversion like n1a
n2b outp s1n t2 vss nmos_slvt l=20n nfin=66    $ matches n2a
nl2a outp x2 vdd vdd pmos_lvt l=20n nfin=16    $ about 8 ua at tt and 17 ua at ss; 16 fins keep x2 near 0.42 v at ss, so nc2b stays saturated
nl2b outn x2 vdd vdd pmos_lvt l=20n nfin=16    $ matches nl2a
r2a vdd fbp {2.498k*rscale}                    $ upper part of the 5.55 k load, 0.45 of it, so fbp carries 0.45 of the output swing
r2b vdd fbn {2.498k*rscale}                    $ matches r2a
r2c fbp outp {3.053k*rscale}                   $ lower part of the load
r2d fbn outn {3.053k*rscale}                   $ matches r2c
rs2a outp cm {60k*rscale}                      $ same as rs1a
rs2b outn cm {60k*rscale}                      $ matches rs2a
c2a outp vss {13.6f*cscale}                    $ with nmc2a, the slicer and the pair drains add about 8 ff
nmc2a vss outp vss vss nmos_lvt l=20n nfin=330 $ gate capacitance, 20 ff at 0.5 v
c2b outn vss {13.6f*cscale}                    $ matches c2a
nmc2b vss outn vss vss nmos_lvt l=20n nfin=330 $ matches nmc2a

* loop feedback
* the dc gain is 1/0.45 times a loop gain term of 0.87 to 0.94, set by the tap and by two pairs
* at the same current and fin count, so it does not follow the resistor corner
ntailf tf vb vss vss nmos_lvt l=20n nfin=14    $ same as ntail1, so nfa steers no further than n1a and the loop stays linear
nfa s1p fbp tf vss nmos_rvt l=20n nfin=126     $ same size as n1a; rvt because fbp sits near 0.6 v, and tf near 0.3 v keeps it saturated
nfb s1n fbn tf vss nmos_rvt l=20n nfin=126     $ matches nfa

* common-mode reference
rref1 vdd ref {54k*rscale}   $ ref at 0.66 vdd, which leaves the loads 0.22 v at ss
rref2 ref vss {105k*rscale}  $ with rref1
cref ref vss {50f*cscale}    $ quiets the divider

* common-mode feedback, one amplifier per stage driving the load gates
ntailc1 tc1 vb vss vss nmos_lvt l=20n nfin=2  $ about 11 ua
nc1a da1 cm1 tc1 vss nmos_lvt l=20n nfin=12   $ lvt keeps tc1 low, so x1 reaches the load gate level at ss; 12 fins hold the stage common-mode offset near 12 mv
nc1b x1 ref tc1 vss nmos_lvt l=20n nfin=12    $ matches nc1a
nd1a da1 da1 vdd vdd pmos_lvt l=20n nfin=8    $ mirror load, sized with nc1a
nd1b x1 da1 vdd vdd pmos_lvt l=20n nfin=8     $ matches nd1a
cx1 x1 vss {50f*cscale}                       $ dominant pole of the common-mode loop
ntailc2 tc2 vb vss vss nmos_lvt l=20n nfin=2  $ same as ntailc1
nc2a da2 cm tc2 vss nmos_lvt l=20n nfin=12    $ same as nc1a
nc2b x2 ref tc2 vss nmos_lvt l=20n nfin=12    $ matches nc2a
nd2a da2 da2 vdd vdd pmos_lvt l=20n nfin=8    $ same as nd1a
nd2b x2 da2 vdd vdd pmos_lvt l=20n nfin=8     $ matches nd2a
cx2 x2 vss {50f*cscale}                       $ same as cx1

* wiring
cw1 t1 vss {cwire}
cw2 t2 vss {cwire}
cw3 tf vss {cwire}
cw4 tc1 vss {cwire}
cw5 tc2 vss {cwire}
cw6 cm1 vss {cwire}
cw7 cm vss {cwire}
cw8 da1 vss {cwire}
cw9 da2 vss {cwire}
cw10 ref vss {cwire}
cw11 s1p vss {cwire}
cw12 s1n vss {cwire}
cw13 ip vss {cwire}
cw14 in vss {cwire}
cw15 x1 vss {cwire}
cw16 x2 vss {cwire}
cw17 fbp vss {cwire}
cw18 fbn vss {cwire}
.ends lpf
