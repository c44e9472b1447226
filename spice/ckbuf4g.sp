.subckt ckbuf4g in0 in1 in2 in3 phi0 phi1 phi2 phi3 ck0 ck1 ck2 ck3 vbuf vdd vss

* phi rises through a and the nor2 pull-up, and falls one stage later through the next ck and the
* nor2 pull-down. The slow stacked pull-up balances the extra stage, which sets the 1 UI width.

* phase 0
n1n0 a0 in0 vss vss nmos_lvt l=20n nfin=4 $ light load on the 50 ohm source
n1p0 a0 in0 vdd vdd pmos_lvt l=20n nfin=4 $ same strength as n1n0
n2n0 ck0 a0 vss vss nmos_lvt l=20n nfin=5 $ fast enough to end phi3 on time
n2p0 ck0 a0 vdd vdd pmos_lvt l=20n nfin=5 $ sets the phi3 fall, trims its width
nra0 nr0 a0 vss vss nmos_lvt l=20n nfin=8 $ pull-down pair outruns the stacked pull-up
nrb0 nr0 ck1 vss vss nmos_lvt l=20n nfin=8 $ ends phi0 on the rise of ck1
nrt0 m0 ck1 vdd vdd pmos_lvt l=20n nfin=4 $ stack top on ck1, its node is precharged
nrp0 nr0 a0 m0 vdd pmos_lvt l=20n nfin=4 $ weak stack, delays the phi0 rise by one stage
n3n0 c0 nr0 vss vss nmos_lvt l=20n nfin=10 $ fanout about 2.5
n3p0 c0 nr0 vdd vdd pmos_lvt l=20n nfin=10 $ equal rise and fall
n4n0 phi0 c0 vss vss nmos_lvt l=20n nfin=24 $ two 64-fin tail-switch gates, about 8 fF
n4p0 phi0 c0 vdd vdd pmos_lvt l=20n nfin=24 $ equal rise and fall
cwa0 a0 vss {cwire}
cwm0 m0 vss {cwire}
cwnr0 nr0 vss {cwire}
cwc0 c0 vss {cwire}

* phase 1
n1n1 a1 in1 vss vss nmos_lvt l=20n nfin=4 $ light load on the 50 ohm source
n1p1 a1 in1 vdd vdd pmos_lvt l=20n nfin=4 $ same strength as n1n1
n2n1 ck1 a1 vss vss nmos_lvt l=20n nfin=5 $ fast enough to end phi0 on time
n2p1 ck1 a1 vdd vdd pmos_lvt l=20n nfin=5 $ sets the phi0 fall, trims its width
nra1 nr1 a1 vss vss nmos_lvt l=20n nfin=8 $ pull-down pair outruns the stacked pull-up
nrb1 nr1 ck2 vss vss nmos_lvt l=20n nfin=8 $ ends phi1 on the rise of ck2
nrt1 m1 ck2 vdd vdd pmos_lvt l=20n nfin=4 $ stack top on ck2, its node is precharged
nrp1 nr1 a1 m1 vdd pmos_lvt l=20n nfin=4 $ weak stack, delays the phi1 rise by one stage
n3n1 c1 nr1 vss vss nmos_lvt l=20n nfin=10 $ fanout about 2.5
n3p1 c1 nr1 vdd vdd pmos_lvt l=20n nfin=10 $ equal rise and fall
n4n1 phi1 c1 vss vss nmos_lvt l=20n nfin=24 $ two 64-fin tail-switch gates, about 8 fF
n4p1 phi1 c1 vdd vdd pmos_lvt l=20n nfin=24 $ equal rise and fall
cwa1 a1 vss {cwire}
cwm1 m1 vss {cwire}
cwnr1 nr1 vss {cwire}
cwc1 c1 vss {cwire}

* phase 2
n1n2 a2 in2 vss vss nmos_lvt l=20n nfin=4 $ light load on the 50 ohm source
n1p2 a2 in2 vdd vdd pmos_lvt l=20n nfin=4 $ same strength as n1n2
n2n2 ck2 a2 vss vss nmos_lvt l=20n nfin=5 $ fast enough to end phi1 on time
n2p2 ck2 a2 vdd vdd pmos_lvt l=20n nfin=5 $ sets the phi1 fall, trims its width
nra2 nr2 a2 vss vss nmos_lvt l=20n nfin=8 $ pull-down pair outruns the stacked pull-up
nrb2 nr2 ck3 vss vss nmos_lvt l=20n nfin=8 $ ends phi2 on the rise of ck3
nrt2 m2 ck3 vdd vdd pmos_lvt l=20n nfin=4 $ stack top on ck3, its node is precharged
nrp2 nr2 a2 m2 vdd pmos_lvt l=20n nfin=4 $ weak stack, delays the phi2 rise by one stage
n3n2 c2 nr2 vss vss nmos_lvt l=20n nfin=10 $ fanout about 2.5
n3p2 c2 nr2 vdd vdd pmos_lvt l=20n nfin=10 $ equal rise and fall
n4n2 phi2 c2 vss vss nmos_lvt l=20n nfin=24 $ two 64-fin tail-switch gates, about 8 fF
n4p2 phi2 c2 vdd vdd pmos_lvt l=20n nfin=24 $ equal rise and fall
cwa2 a2 vss {cwire}
cwm2 m2 vss {cwire}
cwnr2 nr2 vss {cwire}
cwc2 c2 vss {cwire}

* phase 3
n1n3 a3 in3 vss vss nmos_lvt l=20n nfin=4 $ light load on the 50 ohm source
n1p3 a3 in3 vdd vdd pmos_lvt l=20n nfin=4 $ same strength as n1n3
n2n3 ck3 a3 vss vss nmos_lvt l=20n nfin=5 $ fast enough to end phi2 on time
n2p3 ck3 a3 vdd vdd pmos_lvt l=20n nfin=5 $ sets the phi2 fall, trims its width
nra3 nr3 a3 vss vss nmos_lvt l=20n nfin=8 $ pull-down pair outruns the stacked pull-up
nrb3 nr3 ck0 vss vss nmos_lvt l=20n nfin=8 $ ends phi3 on the rise of ck0
nrt3 m3 ck0 vdd vdd pmos_lvt l=20n nfin=4 $ stack top on ck0, its node is precharged
nrp3 nr3 a3 m3 vdd pmos_lvt l=20n nfin=4 $ weak stack, delays the phi3 rise by one stage
n3n3 c3 nr3 vss vss nmos_lvt l=20n nfin=10 $ fanout about 2.5
n3p3 c3 nr3 vdd vdd pmos_lvt l=20n nfin=10 $ equal rise and fall
n4n3 phi3 c3 vss vss nmos_lvt l=20n nfin=24 $ two 64-fin tail-switch gates, about 8 fF
n4p3 phi3 c3 vdd vdd pmos_lvt l=20n nfin=24 $ equal rise and fall
cwa3 a3 vss {cwire}
cwm3 m3 vss {cwire}
cwnr3 nr3 vss {cwire}
cwc3 c3 vss {cwire}

* dummy of the fwdclk input stage on ck1 and ck3
* ck0 and ck2 drive the forwarded clock's buffer, and ck1 and ck3 end phi0 and phi2. the same
* biased pair on ck1 and ck3 gives their rising edges the same load, so the four windows match.
ndp dop ck1 dsrc vss nmos_slvt l=20n nfin=48 $ as nbufp in fwdclk
ndn don ck3 dsrc vss nmos_slvt l=20n nfin=48 $ as nbufn in fwdclk
ndsw dsrc vdd dcs vss nmos_slvt l=20n nfin=48 $ as nbufsw in fwdclk
ndtail dcs vbuf vss vss nmos_slvt l=20n nfin=192 $ as nbuftail in fwdclk, same current and source level
rdp vdd dop {640*rscale} $ as rbufp, the drain swing sets the miller part of the gate load
rdn vdd don {640*rscale} $ as rdp
cdop dop vss {20f*cscale} $ stands for the 384 drvcell gate fins on the fwdclk buffer drains, value set for equal windows at tt, ss and ff
cdon don vss {20f*cscale} $ as cdop
cwdop dop vss {cwire}
cwdon don vss {cwire}
cwdsrc dsrc vss {cwire}
cwdcs dcs vss {cwire}

.ends ckbuf4g
