.subckt ckbuf2g in0 in1 in2 in3 in4 in5 in6 in7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck_dig vdd vss

* the output stages are light, so the eight phases match only while every ck pin carries the
* same load (about 1 fF). ser8to4 pads its unused phase pins for this.

* phase 0
n1n0 a0 in0 vss vss nmos_lvt l=20n nfin=1 $ weak first stage holds most of the 25 ps
n1p0 a0 in0 vdd vdd pmos_lvt l=20n nfin=1 $ same strength as n1n0
n2n0 b0 a0 vss vss nmos_lvt l=20n nfin=8 $ nor2 of ckbuf4g, so the delays track
n2d0 b0 vss vss vss nmos_lvt l=20n nfin=8 $ off, second nor2 input
n2t0 m0 vss vdd vdd pmos_lvt l=20n nfin=4 $ on, nor2 stack top
n2p0 b0 a0 m0 vdd pmos_lvt l=20n nfin=4 $ stacked pull-up as in ckbuf4g
n3n0 c0 b0 vss vss nmos_lvt l=20n nfin=2 $ fanout 3 into the output stage
n3p0 c0 b0 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
n4n0 ck0 c0 vss vss nmos_lvt l=20n nfin=6 $ about 1 fF of clock pins, 2 ps per added fF
n4p0 ck0 c0 vdd vdd pmos_lvt l=20n nfin=6 $ equal rise and fall
cwa0 a0 vss {cwire}
cwm0 m0 vss {cwire}
cwb0 b0 vss {cwire}
cwc0 c0 vss {cwire}

* phase 1
n1n1 a1 in1 vss vss nmos_lvt l=20n nfin=1 $ weak first stage holds most of the 25 ps
n1p1 a1 in1 vdd vdd pmos_lvt l=20n nfin=1 $ same strength as n1n1
n2n1 b1 a1 vss vss nmos_lvt l=20n nfin=8 $ nor2 of ckbuf4g, so the delays track
n2d1 b1 vss vss vss nmos_lvt l=20n nfin=8 $ off, second nor2 input
n2t1 m1 vss vdd vdd pmos_lvt l=20n nfin=4 $ on, nor2 stack top
n2p1 b1 a1 m1 vdd pmos_lvt l=20n nfin=4 $ stacked pull-up as in ckbuf4g
n3n1 c1 b1 vss vss nmos_lvt l=20n nfin=2 $ fanout 3 into the output stage
n3p1 c1 b1 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
n4n1 ck1 c1 vss vss nmos_lvt l=20n nfin=6 $ about 1 fF of clock pins, 2 ps per added fF
n4p1 ck1 c1 vdd vdd pmos_lvt l=20n nfin=6 $ equal rise and fall
cwa1 a1 vss {cwire}
cwm1 m1 vss {cwire}
cwb1 b1 vss {cwire}
cwc1 c1 vss {cwire}

* phase 2
n1n2 a2 in2 vss vss nmos_lvt l=20n nfin=1 $ weak first stage holds most of the 25 ps
n1p2 a2 in2 vdd vdd pmos_lvt l=20n nfin=1 $ same strength as n1n2
n2n2 b2 a2 vss vss nmos_lvt l=20n nfin=8 $ nor2 of ckbuf4g, so the delays track
n2d2 b2 vss vss vss nmos_lvt l=20n nfin=8 $ off, second nor2 input
n2t2 m2 vss vdd vdd pmos_lvt l=20n nfin=4 $ on, nor2 stack top
n2p2 b2 a2 m2 vdd pmos_lvt l=20n nfin=4 $ stacked pull-up as in ckbuf4g
n3n2 c2 b2 vss vss nmos_lvt l=20n nfin=2 $ fanout 3 into the output stage
n3p2 c2 b2 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
n4n2 ck2 c2 vss vss nmos_lvt l=20n nfin=6 $ about 1 fF of clock pins, 2 ps per added fF
n4p2 ck2 c2 vdd vdd pmos_lvt l=20n nfin=6 $ equal rise and fall
cwa2 a2 vss {cwire}
cwm2 m2 vss {cwire}
cwb2 b2 vss {cwire}
cwc2 c2 vss {cwire}

* phase 3
n1n3 a3 in3 vss vss nmos_lvt l=20n nfin=1 $ weak first stage holds most of the 25 ps
n1p3 a3 in3 vdd vdd pmos_lvt l=20n nfin=1 $ same strength as n1n3
n2n3 b3 a3 vss vss nmos_lvt l=20n nfin=8 $ nor2 of ckbuf4g, so the delays track
n2d3 b3 vss vss vss nmos_lvt l=20n nfin=8 $ off, second nor2 input
n2t3 m3 vss vdd vdd pmos_lvt l=20n nfin=4 $ on, nor2 stack top
n2p3 b3 a3 m3 vdd pmos_lvt l=20n nfin=4 $ stacked pull-up as in ckbuf4g
n3n3 c3 b3 vss vss nmos_lvt l=20n nfin=2 $ fanout 3 into the output stage
n3p3 c3 b3 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
n4n3 ck3 c3 vss vss nmos_lvt l=20n nfin=6 $ about 1 fF of clock pins, 2 ps per added fF
n4p3 ck3 c3 vdd vdd pmos_lvt l=20n nfin=6 $ equal rise and fall
cwa3 a3 vss {cwire}
cwm3 m3 vss {cwire}
cwb3 b3 vss {cwire}
cwc3 c3 vss {cwire}

* phase 4
n1n4 a4 in4 vss vss nmos_lvt l=20n nfin=1 $ weak first stage holds most of the 25 ps
n1p4 a4 in4 vdd vdd pmos_lvt l=20n nfin=1 $ same strength as n1n4
n2n4 b4 a4 vss vss nmos_lvt l=20n nfin=8 $ nor2 of ckbuf4g, so the delays track
n2d4 b4 vss vss vss nmos_lvt l=20n nfin=8 $ off, second nor2 input
n2t4 m4 vss vdd vdd pmos_lvt l=20n nfin=4 $ on, nor2 stack top
n2p4 b4 a4 m4 vdd pmos_lvt l=20n nfin=4 $ stacked pull-up as in ckbuf4g
n3n4 c4 b4 vss vss nmos_lvt l=20n nfin=2 $ fanout 3 into the output stage
n3p4 c4 b4 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
n4n4 ck4 c4 vss vss nmos_lvt l=20n nfin=6 $ about 1 fF of clock pins, 2 ps per added fF
n4p4 ck4 c4 vdd vdd pmos_lvt l=20n nfin=6 $ equal rise and fall
cwa4 a4 vss {cwire}
cwm4 m4 vss {cwire}
cwb4 b4 vss {cwire}
cwc4 c4 vss {cwire}

* phase 5
n1n5 a5 in5 vss vss nmos_lvt l=20n nfin=1 $ weak first stage holds most of the 25 ps
n1p5 a5 in5 vdd vdd pmos_lvt l=20n nfin=1 $ same strength as n1n5
n2n5 b5 a5 vss vss nmos_lvt l=20n nfin=8 $ nor2 of ckbuf4g, so the delays track
n2d5 b5 vss vss vss nmos_lvt l=20n nfin=8 $ off, second nor2 input
n2t5 m5 vss vdd vdd pmos_lvt l=20n nfin=4 $ on, nor2 stack top
n2p5 b5 a5 m5 vdd pmos_lvt l=20n nfin=4 $ stacked pull-up as in ckbuf4g
n3n5 c5 b5 vss vss nmos_lvt l=20n nfin=2 $ fanout 3 into the output stage
n3p5 c5 b5 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
n4n5 ck5 c5 vss vss nmos_lvt l=20n nfin=6 $ about 1 fF of clock pins, 2 ps per added fF
n4p5 ck5 c5 vdd vdd pmos_lvt l=20n nfin=6 $ equal rise and fall
cwa5 a5 vss {cwire}
cwm5 m5 vss {cwire}
cwb5 b5 vss {cwire}
cwc5 c5 vss {cwire}

* phase 6
n1n6 a6 in6 vss vss nmos_lvt l=20n nfin=1 $ weak first stage holds most of the 25 ps
n1p6 a6 in6 vdd vdd pmos_lvt l=20n nfin=1 $ same strength as n1n6
n2n6 b6 a6 vss vss nmos_lvt l=20n nfin=8 $ nor2 of ckbuf4g, so the delays track
n2d6 b6 vss vss vss nmos_lvt l=20n nfin=8 $ off, second nor2 input
n2t6 m6 vss vdd vdd pmos_lvt l=20n nfin=4 $ on, nor2 stack top
n2p6 b6 a6 m6 vdd pmos_lvt l=20n nfin=4 $ stacked pull-up as in ckbuf4g
n3n6 c6 b6 vss vss nmos_lvt l=20n nfin=2 $ fanout 3 into the output stage
n3p6 c6 b6 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
n4n6 ck6 c6 vss vss nmos_lvt l=20n nfin=6 $ about 1 fF of clock pins, 2 ps per added fF
n4p6 ck6 c6 vdd vdd pmos_lvt l=20n nfin=6 $ equal rise and fall
cwa6 a6 vss {cwire}
cwm6 m6 vss {cwire}
cwb6 b6 vss {cwire}
cwc6 c6 vss {cwire}

* phase 7
n1n7 a7 in7 vss vss nmos_lvt l=20n nfin=1 $ weak first stage holds most of the 25 ps
n1p7 a7 in7 vdd vdd pmos_lvt l=20n nfin=1 $ same strength as n1n7
n2n7 b7 a7 vss vss nmos_lvt l=20n nfin=8 $ nor2 of ckbuf4g, so the delays track
n2d7 b7 vss vss vss nmos_lvt l=20n nfin=8 $ off, second nor2 input
n2t7 m7 vss vdd vdd pmos_lvt l=20n nfin=4 $ on, nor2 stack top
n2p7 b7 a7 m7 vdd pmos_lvt l=20n nfin=4 $ stacked pull-up as in ckbuf4g
n3n7 c7 b7 vss vss nmos_lvt l=20n nfin=2 $ fanout 3 into the output stage
n3p7 c7 b7 vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall
n4n7 ck7 c7 vss vss nmos_lvt l=20n nfin=6 $ about 1 fF of clock pins, 2 ps per added fF
n4p7 ck7 c7 vdd vdd pmos_lvt l=20n nfin=6 $ equal rise and fall
cwa7 a7 vss {cwire}
cwm7 m7 vss {cwire}
cwb7 b7 vss {cwire}
cwc7 c7 vss {cwire}

* logic copy of phase 0
n1nd ad in0 vss vss nmos_lvt l=20n nfin=2 $ stronger start makes up for the 5 fF pin
n1pd ad in0 vdd vdd pmos_lvt l=20n nfin=2 $ same strength as n1nd
n2nd bd ad vss vss nmos_lvt l=20n nfin=8 $ nor2 of ckbuf4g, so the delays track
n2dd bd vss vss vss nmos_lvt l=20n nfin=8 $ off, second nor2 input
n2td md vss vdd vdd pmos_lvt l=20n nfin=4 $ on, nor2 stack top
n2pd bd ad md vdd pmos_lvt l=20n nfin=4 $ stacked pull-up as in ckbuf4g
n3nd cd bd vss vss nmos_lvt l=20n nfin=4 $ fanout 4 into the output stage
n3pd cd bd vdd vdd pmos_lvt l=20n nfin=4 $ equal rise and fall
n4nd ck_dig cd vss vss nmos_lvt l=20n nfin=16 $ 5 fF logic clock pin at the phase delay
n4pd ck_dig cd vdd vdd pmos_lvt l=20n nfin=16 $ equal rise and fall
cwad ad vss {cwire}
cwmd md vss {cwire}
cwbd bd vss {cwire}
cwcd cd vss {cwire}

.ends ckbuf2g
