* behavioural stand-in for the slice, used to bring up the lane bench before the transistors

.subckt slice vdd_drv vdd_dig vss vref
+ ck2g_in0 ck2g_in1 ck2g_in2 ck2g_in3 ck2g_in4 ck2g_in5 ck2g_in6 ck2g_in7
+ ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3
+ d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7
+ en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc
+ post2 post1 post0 hyb4 hyb3 hyb2 hyb1 hyb0
+ ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 sel2 sel1 sel0
+ ck2g_dig bc_dec pad_dq pad_ck

.model tobit adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=15p t_fall=15p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)
.model latch d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)
.model gate_and d_and(rise_delay=2p fall_delay=2p)
.model gate_or d_or(rise_delay=2p fall_delay=2p)
.model gate_not d_inverter(rise_delay=2p fall_delay=2p)

abits [ck2g_in0 ck2g_in1 ck2g_in2 ck2g_in3 ck2g_in4 ck2g_in5 ck2g_in6 ck2g_in7
+ ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3 d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7]
+ [c0 c1 c2 c3 c4 c5 c6 c7 q0 q1 q2 q3 x0 x1 x2 x3 x4 x5 x6 x7] tobit

* capture rank on phase 4
ar0 x0 c4 null null r0 nr0 flop
ar1 x1 c4 null null r1 nr1 flop
ar2 x2 c4 null null r2 nr2 flop
ar3 x3 c4 null null r3 nr3 flop
ar4 x4 c4 null null r4 nr4 flop
ar5 x5 c4 null null r5 nr5 flop
ar6 x6 c4 null null r6 nr6 flop
ar7 x7 c4 null null r7 nr7 flop

* 2:1 muxes on phases 2 to 5
ai2 c2 n2 gate_not
ai3 c3 n3 gate_not
ai4 c4 n4 gate_not
ai5 c5 n5 gate_not
aa0 r0 c2 null null a0 na0 latch
aa1 r1 c3 null null a1 na1 latch
aa2 r2 c4 null null a2 na2 latch
aa3 r3 c5 null null a3 na3 latch
ab0 r4 n2 null null b0 nb0 flop
ab1 r5 n3 null null b1 nb1 flop
ab2 r6 n4 null null b2 nb2 flop
ab3 r7 n5 null null b3 nb3 flop
ak0 [c2 b0] kb0 gate_and
ak1 [c3 b1] kb1 gate_and
ak2 [c4 b2] kb2 gate_and
ak3 [c5 b3] kb3 gate_and
aj0 [n2 a0] ka0 gate_and
aj1 [n3 a1] ka1 gate_and
aj2 [n4 a2] ka2 gate_and
aj3 [n5 a3] ka3 gate_and
ao0 [ka0 kb0] s0 gate_or
ao1 [ka1 kb1] s1 gate_or
ao2 [ka2 kb2] s2 gate_or
ao3 [ka3 kb3] s3 gate_or

* 1-ui pulses
am0 q1 m1 gate_not
am1 q2 m2 gate_not
am2 q3 m3 gate_not
am3 q0 m0 gate_not
ap0 [q0 m1] p0 gate_and
ap1 [q1 m2] p1 gate_and
ap2 [q2 m3] p2 gate_and
ap3 [q3 m0] p3 gate_and

aout [s0 s1 s2 s3 p0 p1 p2 p3 q0] [as0 as1 as2 as3 ap0 ap1 ap2 ap3 aq0] toanalog

* current-mode driver, 8 mA into the pad for a zero
bdriver pad_dq vss i = 8m * (v(ap0)*(1-v(as0)) + v(ap1)*(1-v(as1)) + v(ap2)*(1-v(as2)) + v(ap3)*(1-v(as3)))
rterm pad_dq vdd_drv 50
cpad pad_dq vss 150f
bclock pad_ck vss i = 4m * v(aq0)
rtermck pad_ck vdd_drv 50
cpadck pad_ck vss 150f

* echo removal against an image of the pad load, ac coupling, gain 2 and two poles at 1.2 GHz
bimage image vss v = 25 * 8m * (v(ap0)*(1-v(as0)) + v(ap1)*(1-v(as1)) + v(ap2)*(1-v(as2)) + v(ap3)*(1-v(as3)))
rimage image image_rc 25
cimage image_rc vss 150f
becho e0 vss v = 2 * (v(pad_dq) - 0.5 * v(vdd_drv) - v(vref) + v(image_rc))
ccouple e0 e1 10p
rcouple e1 vss 3.2k
rpole1 e1 e2 133
cpole1 e2 vss 1p
bbuffer e3 vss v = v(e2)
rpole2 e3 e4 133
cpole2 e4 vss 1p
blpf_p lpf_p vss v = 0.5 + v(e4) / 2
blpf_n lpf_n vss v = 0.5 - v(e4) / 2

* slicer on the selected phase
bselect ck_slicer vss v = (v(sel2) > 0.35 ? (v(sel1) > 0.35 ? (v(sel0) > 0.35 ? v(ck2g_in7) : v(ck2g_in6)) : (v(sel0) > 0.35 ? v(ck2g_in5) : v(ck2g_in4))) : (v(sel1) > 0.35 ? (v(sel0) > 0.35 ? v(ck2g_in3) : v(ck2g_in2)) : (v(sel0) > 0.35 ? v(ck2g_in1) : v(ck2g_in0))))
bcompare cmp vss v = v(lpf_p) > v(lpf_n) ? 0.7 : 0
aslice [ck_slicer cmp] [csl dsl] tobit
adecide dsl csl null null dec ndec flop
adec [dec] [bc_dec_unit] toanalog
bbc_dec bc_dec vss v = 0.7 * v(bc_dec_unit)
bck2g_dig ck2g_dig vss v = v(ck2g_in0)

* decoupling and supply loads for the rest of the slice
xdecap_drv vdd_drv vss decap c=324p
xdecap_dig vdd_dig vss decap c=54p
rload_drv vdd_drv vss 60
rload_dig vdd_dig vss 100
.ends slice
