.subckt phmux ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s2 s1 s0 out vdd vss

* every selection passes one input inverter, three transmission gates and the output inverter,
* and every input inverter always carries the same load, whichever phase is selected

* select complements, minimum size for a static code
nsn0 s0b s0 vss vss nmos_lvt l=20n nfin=1
nsp0 s0b s0 vdd vdd pmos_lvt l=20n nfin=1
nsn1 s1b s1 vss vss nmos_lvt l=20n nfin=1
nsp1 s1b s1 vdd vdd pmos_lvt l=20n nfin=1
nsn2 s2b s2 vss vss nmos_lvt l=20n nfin=1
nsp2 s2b s2 vdd vdd pmos_lvt l=20n nfin=1

* input inverters
* each puts about 0.3 fF on its ck pin. p and n have equal fins for equal rise and fall.
nin0 i0 ck0 vss vss nmos_lvt l=20n nfin=2
nip0 i0 ck0 vdd vdd pmos_lvt l=20n nfin=2
nin1 i1 ck1 vss vss nmos_lvt l=20n nfin=2
nip1 i1 ck1 vdd vdd pmos_lvt l=20n nfin=2
nin2 i2 ck2 vss vss nmos_lvt l=20n nfin=2
nip2 i2 ck2 vdd vdd pmos_lvt l=20n nfin=2
nin3 i3 ck3 vss vss nmos_lvt l=20n nfin=2
nip3 i3 ck3 vdd vdd pmos_lvt l=20n nfin=2
nin4 i4 ck4 vss vss nmos_lvt l=20n nfin=2
nip4 i4 ck4 vdd vdd pmos_lvt l=20n nfin=2
nin5 i5 ck5 vss vss nmos_lvt l=20n nfin=2
nip5 i5 ck5 vdd vdd pmos_lvt l=20n nfin=2
nin6 i6 ck6 vss vss nmos_lvt l=20n nfin=2
nip6 i6 ck6 vdd vdd pmos_lvt l=20n nfin=2
nin7 i7 ck7 vss vss nmos_lvt l=20n nfin=2
nip7 i7 ck7 vdd vdd pmos_lvt l=20n nfin=2

* gate tree
* 2 fins on every gate keep the off branches light.

* s0 level
nan0 i0 s0b p0 vss nmos_lvt l=20n nfin=2
nap0 i0 s0 p0 vdd pmos_lvt l=20n nfin=2
nan1 i1 s0 p0 vss nmos_lvt l=20n nfin=2
nap1 i1 s0b p0 vdd pmos_lvt l=20n nfin=2
nan2 i2 s0b p1 vss nmos_lvt l=20n nfin=2
nap2 i2 s0 p1 vdd pmos_lvt l=20n nfin=2
nan3 i3 s0 p1 vss nmos_lvt l=20n nfin=2
nap3 i3 s0b p1 vdd pmos_lvt l=20n nfin=2
nan4 i4 s0b p2 vss nmos_lvt l=20n nfin=2
nap4 i4 s0 p2 vdd pmos_lvt l=20n nfin=2
nan5 i5 s0 p2 vss nmos_lvt l=20n nfin=2
nap5 i5 s0b p2 vdd pmos_lvt l=20n nfin=2
nan6 i6 s0b p3 vss nmos_lvt l=20n nfin=2
nap6 i6 s0 p3 vdd pmos_lvt l=20n nfin=2
nan7 i7 s0 p3 vss nmos_lvt l=20n nfin=2
nap7 i7 s0b p3 vdd pmos_lvt l=20n nfin=2

* s1 level
nbn0 p0 s1b q0 vss nmos_lvt l=20n nfin=2
nbp0 p0 s1 q0 vdd pmos_lvt l=20n nfin=2
nbn1 p1 s1 q0 vss nmos_lvt l=20n nfin=2
nbp1 p1 s1b q0 vdd pmos_lvt l=20n nfin=2
nbn2 p2 s1b q1 vss nmos_lvt l=20n nfin=2
nbp2 p2 s1 q1 vdd pmos_lvt l=20n nfin=2
nbn3 p3 s1 q1 vss nmos_lvt l=20n nfin=2
nbp3 p3 s1b q1 vdd pmos_lvt l=20n nfin=2

* s2 level
ncn0 q0 s2b x vss nmos_lvt l=20n nfin=2
ncp0 q0 s2 x vdd pmos_lvt l=20n nfin=2
ncn1 q1 s2 x vss nmos_lvt l=20n nfin=2
ncp1 q1 s2b x vdd pmos_lvt l=20n nfin=2

* output to the slicer clock, about 3 fF
non out x vss vss nmos_lvt l=20n nfin=4
nop out x vdd vdd pmos_lvt l=20n nfin=4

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
