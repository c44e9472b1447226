slicer clock path: phase 1 from the clock buffer through the phase selector to the slicer
.include corner.inc
.param step=5e-12
* the scripts set vcm to the filter's output common mode (lpf_cm.sp)
.param vcm={vdd*105/159}

* rails
vdd vdd 0 {vdd}

* the other phases are held low, since only the selected one reaches the slicer
vck0 ck0_src 0 0
rck0 ck0_src ck_in0 50
cck0 ck_in0 0 1e-15
vck1 ck1_src 0 pulse(0 {vdd} 6.25e-11 15p 15p 2.35e-10 5e-10)
rck1 ck1_src ck_in1 50
cck1 ck_in1 0 1e-15
vck2 ck2_src 0 0
rck2 ck2_src ck_in2 50
cck2 ck_in2 0 1e-15
vck3 ck3_src 0 0
rck3 ck3_src ck_in3 50
cck3 ck_in3 0 1e-15
vck4 ck4_src 0 0
rck4 ck4_src ck_in4 50
cck4 ck_in4 0 1e-15
vck5 ck5_src 0 0
rck5 ck5_src ck_in5 50
cck5 ck_in5 0 1e-15
vck6 ck6_src 0 0
rck6 ck6_src ck_in6 50
cck6 ck_in6 0 1e-15
vck7 ck7_src 0 0
rck7 ck7_src ck_in7 50
cck7 ck_in7 0 1e-15
xckbuf ck_in0 ck_in1 ck_in2 ck_in3 ck_in4 ck_in5 ck_in6 ck_in7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck_dig vdd 0 ckbuf2g

* the serializer's phase pins and the logic's clock
cser0 ck0 0 1f
cser1 ck1 0 1f
cser2 ck2 0 1f
cser3 ck3 0 1f
cser4 ck4 0 1f
cser5 ck5 0 1f
cser6 ck6 0 1f
cser7 ck7 0 1f
cdig ck_dig 0 5f

* phase selector at code 1, into the slicer at its input common mode
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
xphmux ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 sel2 sel1 sel0 ck_slicer vdd 0 phmux
vcm cm 0 {vcm}
vofs ofs 0 0
xslicer cm cm ck_slicer ofs ofs ofs ofs ofs ofs out vdd 0 slicer
cload out 0 1f
cw_ck0 ck0 0 {cwire}
cw_ck1 ck1 0 {cwire}
cw_ck2 ck2 0 {cwire}
cw_ck3 ck3 0 {cwire}
cw_ck4 ck4 0 {cwire}
cw_ck5 ck5 0 {cwire}
cw_ck6 ck6 0 {cwire}
cw_ck7 ck7 0 {cwire}
cw_ck_slicer ck_slicer 0 {cwire}

.tran 5p 7.5e-10 0 {step}
.save v(ck_in1) v(ck_slicer)
.end
