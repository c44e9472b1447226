.subckt phmux ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s2 s1 s0 out vdd vss

* every selection passes one input inverter, three transmission gates and the output inverter,
* and every input inverter always carries the same load, whichever phase is selected

* select complements
nsn0 s0b s0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
nsp0 s0b s0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
nsn1 s1b s1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
nsp1 s1b s1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
nsn2 s2b s2 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
nsp2 s2b s2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size

* input inverters
nin0 i0 ck0 vss vss nmos_lvt l=20n nfin=2 $ about 0.3 fF on ck0, drives the gate tree
nip0 i0 ck0 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
nin1 i1 ck1 vss vss nmos_lvt l=20n nfin=2 $ about 0.3 fF on ck1, drives the gate tree
nip1 i1 ck1 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
nin2 i2 ck2 vss vss nmos_lvt l=20n nfin=2 $ about 0.3 fF on ck2, drives the gate tree
nip2 i2 ck2 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
nin3 i3 ck3 vss vss nmos_lvt l=20n nfin=2 $ about 0.3 fF on ck3, drives the gate tree
nip3 i3 ck3 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
nin4 i4 ck4 vss vss nmos_lvt l=20n nfin=2 $ about 0.3 fF on ck4, drives the gate tree
nip4 i4 ck4 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
nin5 i5 ck5 vss vss nmos_lvt l=20n nfin=2 $ about 0.3 fF on ck5, drives the gate tree
nip5 i5 ck5 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
nin6 i6 ck6 vss vss nmos_lvt l=20n nfin=2 $ about 0.3 fF on ck6, drives the gate tree
nip6 i6 ck6 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
nin7 i7 ck7 vss vss nmos_lvt l=20n nfin=2 $ about 0.3 fF on ck7, drives the gate tree
nip7 i7 ck7 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall

* s0 level
nan0 i0 s0b p0 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nap0 i0 s0 p0 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nan1 i1 s0 p0 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nap1 i1 s0b p0 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nan2 i2 s0b p1 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nap2 i2 s0 p1 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nan3 i3 s0 p1 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nap3 i3 s0b p1 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nan4 i4 s0b p2 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nap4 i4 s0 p2 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nan5 i5 s0 p2 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nap5 i5 s0b p2 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nan6 i6 s0b p3 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nap6 i6 s0 p3 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nan7 i7 s0 p3 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nap7 i7 s0b p3 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing

* s1 level
nbn0 p0 s1b q0 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nbp0 p0 s1 q0 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nbn1 p1 s1 q0 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nbp1 p1 s1b q0 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nbn2 p2 s1b q1 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nbp2 p2 s1 q1 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
nbn3 p3 s1 q1 vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
nbp3 p3 s1b q1 vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing

* s2 level
ncn0 q0 s2b x vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
ncp0 q0 s2 x vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing
ncn1 q1 s2 x vss nmos_lvt l=20n nfin=2 $ 2 fins keep every off branch light
ncp1 q1 s2b x vdd pmos_lvt l=20n nfin=2 $ passes the high half of the swing

* output
non out x vss vss nmos_lvt l=20n nfin=4 $ slicer clock, 3 fF
nop out x vdd vdd pmos_lvt l=20n nfin=4 $ equal rise and fall

* wire load
cws0b s0b vss {cwire}
cws1b s1b vss {cwire}
cws2b s2b vss {cwire}
cwi0 i0 vss {cwire}
cwi1 i1 vss {cwire}
cwi2 i2 vss {cwire}
cwi3 i3 vss {cwire}
cwi4 i4 vss {cwire}
cwi5 i5 vss {cwire}
cwi6 i6 vss {cwire}
cwi7 i7 vss {cwire}
cwp0 p0 vss {cwire}
cwp1 p1 vss {cwire}
cwp2 p2 vss {cwire}
cwp3 p3 vss {cwire}
cwq0 q0 vss {cwire}
cwq1 q1 vss {cwire}
cwx x vss {cwire}

.ends phmux
