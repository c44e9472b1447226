.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdd vss

* rank clock from ck4
nnr1 rk1 ck4 vss vss nmos_rvt l=20n nfin=1 $ min load on the phase
npr1 rk1 ck4 vdd vdd pmos_rvt l=20n nfin=1 $ min load on the phase
nnr2 rkp rk1 vss vss nmos_rvt l=20n nfin=4 $ drives 32 fins of rank gates
npr2 rkp rk1 vdd vdd pmos_rvt l=20n nfin=4 $ drives 32 fins of rank gates
nnr3 rkn vdd rk1 vss nmos_rvt l=20n nfin=4 $ pass gate matching the rkp inverter
npr3 rkn vss rk1 vdd pmos_rvt l=20n nfin=4 $ pass gate matching the rkp inverter

* dummy gates on the other phases
* every phase pin carries two 1-fin inverter gates, so that ckbuf2g sees
* the same load on all eight phases and keeps their spacing
nnl0a ld0a ck0 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl0a ld0a ck0 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl0b ld0b ck0 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl0b ld0b ck0 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl1a ld1a ck1 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl1a ld1a ck1 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl1b ld1b ck1 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl1b ld1b ck1 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl2a ld2a ck2 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl2a ld2a ck2 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl3a ld3a ck3 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl3a ld3a ck3 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl5a ld5a ck5 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl5a ld5a ck5 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl6a ld6a ck6 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl6a ld6a ck6 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl6b ld6b ck6 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl6b ld6b ck6 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl7a ld7a ck7 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl7a ld7a ck7 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin
nnl7b ld7b ck7 vss vss nmos_rvt l=20n nfin=1 $ same load as a used pin
npl7b ld7b ck7 vdd vdd pmos_rvt l=20n nfin=1 $ same load as a used pin

* rank bit 0
nni0 di0 d0 vss vss nmos_rvt l=20n nfin=1 $ min input load
npi0 di0 d0 vdd vdd pmos_rvt l=20n nfin=1 $ min input load
nnm0 m0a rkn di0 vss nmos_rvt l=20n nfin=1 $ min, 3 ui of setup
npm0 m0a rkp di0 vdd pmos_rvt l=20n nfin=1 $ min, 3 ui of setup
nnma0 m0b m0a vss vss nmos_rvt l=20n nfin=1 $ min
npma0 m0b m0a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnmb0 m0c m0b vss vss nmos_rvt l=20n nfin=1 $ min keeper
npmb0 m0c m0b vdd vdd pmos_rvt l=20n nfin=1 $ min keeper
nnmk0 m0a rkp m0c vss nmos_rvt l=20n nfin=1 $ min keeper gate
npmk0 m0a rkn m0c vdd pmos_rvt l=20n nfin=1 $ min keeper gate
nns0 q0a rkp m0b vss nmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nps0 q0a rkn m0b vdd pmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nnsa0 q0b q0a vss vss nmos_rvt l=20n nfin=1 $ min
npsa0 q0b q0a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnsb0 q0 q0b vss vss nmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
npsb0 q0 q0b vdd vdd pmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
nnsk0 q0a rkn q0 vss nmos_rvt l=20n nfin=1 $ min keeper gate
npsk0 q0a rkp q0 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* rank bit 1
nni1 di1 d1 vss vss nmos_rvt l=20n nfin=1 $ min input load
npi1 di1 d1 vdd vdd pmos_rvt l=20n nfin=1 $ min input load
nnm1 m1a rkn di1 vss nmos_rvt l=20n nfin=1 $ min, 3 ui of setup
npm1 m1a rkp di1 vdd pmos_rvt l=20n nfin=1 $ min, 3 ui of setup
nnma1 m1b m1a vss vss nmos_rvt l=20n nfin=1 $ min
npma1 m1b m1a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnmb1 m1c m1b vss vss nmos_rvt l=20n nfin=1 $ min keeper
npmb1 m1c m1b vdd vdd pmos_rvt l=20n nfin=1 $ min keeper
nnmk1 m1a rkp m1c vss nmos_rvt l=20n nfin=1 $ min keeper gate
npmk1 m1a rkn m1c vdd pmos_rvt l=20n nfin=1 $ min keeper gate
nns1 q1a rkp m1b vss nmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nps1 q1a rkn m1b vdd pmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nnsa1 q1b q1a vss vss nmos_rvt l=20n nfin=1 $ min
npsa1 q1b q1a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnsb1 q1 q1b vss vss nmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
npsb1 q1 q1b vdd vdd pmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
nnsk1 q1a rkn q1 vss nmos_rvt l=20n nfin=1 $ min keeper gate
npsk1 q1a rkp q1 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* rank bit 2
nni2 di2 d2 vss vss nmos_rvt l=20n nfin=1 $ min input load
npi2 di2 d2 vdd vdd pmos_rvt l=20n nfin=1 $ min input load
nnm2 m2a rkn di2 vss nmos_rvt l=20n nfin=1 $ min, 3 ui of setup
npm2 m2a rkp di2 vdd pmos_rvt l=20n nfin=1 $ min, 3 ui of setup
nnma2 m2b m2a vss vss nmos_rvt l=20n nfin=1 $ min
npma2 m2b m2a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnmb2 m2c m2b vss vss nmos_rvt l=20n nfin=1 $ min keeper
npmb2 m2c m2b vdd vdd pmos_rvt l=20n nfin=1 $ min keeper
nnmk2 m2a rkp m2c vss nmos_rvt l=20n nfin=1 $ min keeper gate
npmk2 m2a rkn m2c vdd pmos_rvt l=20n nfin=1 $ min keeper gate
nns2 q2a rkp m2b vss nmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nps2 q2a rkn m2b vdd pmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nnsa2 q2b q2a vss vss nmos_rvt l=20n nfin=1 $ min
npsa2 q2b q2a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnsb2 q2 q2b vss vss nmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
npsb2 q2 q2b vdd vdd pmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
nnsk2 q2a rkn q2 vss nmos_rvt l=20n nfin=1 $ min keeper gate
npsk2 q2a rkp q2 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* rank bit 3
nni3 di3 d3 vss vss nmos_rvt l=20n nfin=1 $ min input load
npi3 di3 d3 vdd vdd pmos_rvt l=20n nfin=1 $ min input load
nnm3 m3a rkn di3 vss nmos_rvt l=20n nfin=1 $ min, 3 ui of setup
npm3 m3a rkp di3 vdd pmos_rvt l=20n nfin=1 $ min, 3 ui of setup
nnma3 m3b m3a vss vss nmos_rvt l=20n nfin=1 $ min
npma3 m3b m3a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnmb3 m3c m3b vss vss nmos_rvt l=20n nfin=1 $ min keeper
npmb3 m3c m3b vdd vdd pmos_rvt l=20n nfin=1 $ min keeper
nnmk3 m3a rkp m3c vss nmos_rvt l=20n nfin=1 $ min keeper gate
npmk3 m3a rkn m3c vdd pmos_rvt l=20n nfin=1 $ min keeper gate
nns3 q3a rkp m3b vss nmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nps3 q3a rkn m3b vdd pmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nnsa3 q3b q3a vss vss nmos_rvt l=20n nfin=1 $ min
npsa3 q3b q3a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnsb3 q3 q3b vss vss nmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
npsb3 q3 q3b vdd vdd pmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
nnsk3 q3a rkn q3 vss nmos_rvt l=20n nfin=1 $ min keeper gate
npsk3 q3a rkp q3 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* rank bit 4
nni4 di4 d4 vss vss nmos_rvt l=20n nfin=1 $ min input load
npi4 di4 d4 vdd vdd pmos_rvt l=20n nfin=1 $ min input load
nnm4 m4a rkn di4 vss nmos_rvt l=20n nfin=1 $ min, 3 ui of setup
npm4 m4a rkp di4 vdd pmos_rvt l=20n nfin=1 $ min, 3 ui of setup
nnma4 m4b m4a vss vss nmos_rvt l=20n nfin=1 $ min
npma4 m4b m4a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnmb4 m4c m4b vss vss nmos_rvt l=20n nfin=1 $ min keeper
npmb4 m4c m4b vdd vdd pmos_rvt l=20n nfin=1 $ min keeper
nnmk4 m4a rkp m4c vss nmos_rvt l=20n nfin=1 $ min keeper gate
npmk4 m4a rkn m4c vdd pmos_rvt l=20n nfin=1 $ min keeper gate
nns4 q4a rkp m4b vss nmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nps4 q4a rkn m4b vdd pmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nnsa4 q4b q4a vss vss nmos_rvt l=20n nfin=1 $ min
npsa4 q4b q4a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnsb4 q4 q4b vss vss nmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
npsb4 q4 q4b vdd vdd pmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
nnsk4 q4a rkn q4 vss nmos_rvt l=20n nfin=1 $ min keeper gate
npsk4 q4a rkp q4 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* rank bit 5
nni5 di5 d5 vss vss nmos_rvt l=20n nfin=1 $ min input load
npi5 di5 d5 vdd vdd pmos_rvt l=20n nfin=1 $ min input load
nnm5 m5a rkn di5 vss nmos_rvt l=20n nfin=1 $ min, 3 ui of setup
npm5 m5a rkp di5 vdd pmos_rvt l=20n nfin=1 $ min, 3 ui of setup
nnma5 m5b m5a vss vss nmos_rvt l=20n nfin=1 $ min
npma5 m5b m5a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnmb5 m5c m5b vss vss nmos_rvt l=20n nfin=1 $ min keeper
npmb5 m5c m5b vdd vdd pmos_rvt l=20n nfin=1 $ min keeper
nnmk5 m5a rkp m5c vss nmos_rvt l=20n nfin=1 $ min keeper gate
npmk5 m5a rkn m5c vdd pmos_rvt l=20n nfin=1 $ min keeper gate
nns5 q5a rkp m5b vss nmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nps5 q5a rkn m5b vdd pmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nnsa5 q5b q5a vss vss nmos_rvt l=20n nfin=1 $ min
npsa5 q5b q5a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnsb5 q5 q5b vss vss nmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
npsb5 q5 q5b vdd vdd pmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
nnsk5 q5a rkn q5 vss nmos_rvt l=20n nfin=1 $ min keeper gate
npsk5 q5a rkp q5 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* rank bit 6
nni6 di6 d6 vss vss nmos_rvt l=20n nfin=1 $ min input load
npi6 di6 d6 vdd vdd pmos_rvt l=20n nfin=1 $ min input load
nnm6 m6a rkn di6 vss nmos_rvt l=20n nfin=1 $ min, 3 ui of setup
npm6 m6a rkp di6 vdd pmos_rvt l=20n nfin=1 $ min, 3 ui of setup
nnma6 m6b m6a vss vss nmos_rvt l=20n nfin=1 $ min
npma6 m6b m6a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnmb6 m6c m6b vss vss nmos_rvt l=20n nfin=1 $ min keeper
npmb6 m6c m6b vdd vdd pmos_rvt l=20n nfin=1 $ min keeper
nnmk6 m6a rkp m6c vss nmos_rvt l=20n nfin=1 $ min keeper gate
npmk6 m6a rkn m6c vdd pmos_rvt l=20n nfin=1 $ min keeper gate
nns6 q6a rkp m6b vss nmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nps6 q6a rkn m6b vdd pmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nnsa6 q6b q6a vss vss nmos_rvt l=20n nfin=1 $ min
npsa6 q6b q6a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnsb6 q6 q6b vss vss nmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
npsb6 q6 q6b vdd vdd pmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
nnsk6 q6a rkn q6 vss nmos_rvt l=20n nfin=1 $ min keeper gate
npsk6 q6a rkp q6 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* rank bit 7
nni7 di7 d7 vss vss nmos_rvt l=20n nfin=1 $ min input load
npi7 di7 d7 vdd vdd pmos_rvt l=20n nfin=1 $ min input load
nnm7 m7a rkn di7 vss nmos_rvt l=20n nfin=1 $ min, 3 ui of setup
npm7 m7a rkp di7 vdd pmos_rvt l=20n nfin=1 $ min, 3 ui of setup
nnma7 m7b m7a vss vss nmos_rvt l=20n nfin=1 $ min
npma7 m7b m7a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnmb7 m7c m7b vss vss nmos_rvt l=20n nfin=1 $ min keeper
npmb7 m7c m7b vdd vdd pmos_rvt l=20n nfin=1 $ min keeper
nnmk7 m7a rkp m7c vss nmos_rvt l=20n nfin=1 $ min keeper gate
npmk7 m7a rkn m7c vdd pmos_rvt l=20n nfin=1 $ min keeper gate
nns7 q7a rkp m7b vss nmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nps7 q7a rkn m7b vdd pmos_rvt l=20n nfin=1 $ min, 2 ui before the first mux edge
nnsa7 q7b q7a vss vss nmos_rvt l=20n nfin=1 $ min
npsa7 q7b q7a vdd vdd pmos_rvt l=20n nfin=1 $ min
nnsb7 q7 q7b vss vss nmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
npsb7 q7 q7b vdd vdd pmos_rvt l=20n nfin=1 $ drives the keeper and one mux input
nnsk7 q7a rkn q7 vss nmos_rvt l=20n nfin=1 $ min keeper gate
npsk7 q7a rkp q7 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* muxes, mux m on the fall of ck(m+2)
xm0 q0 q4 ck2 s0 sb0 vdd vss mux2latch
xm1 q1 q5 ck3 s1 sb1 vdd vss mux2latch
xm2 q2 q6 ck4 s2 sb2 vdd vss mux2latch
xm3 q3 q7 ck5 s3 sb3 vdd vss mux2latch

* wiring
crk1 rk1 vss {cwire}
crkp rkp vss {cwire}
crkn rkn vss {cwire}
cld0a ld0a vss {cwire}
cld0b ld0b vss {cwire}
cld1a ld1a vss {cwire}
cld1b ld1b vss {cwire}
cld2a ld2a vss {cwire}
cld3a ld3a vss {cwire}
cld5a ld5a vss {cwire}
cld6a ld6a vss {cwire}
cld6b ld6b vss {cwire}
cld7a ld7a vss {cwire}
cld7b ld7b vss {cwire}
cdi0 di0 vss {cwire}
cm0a m0a vss {cwire}
cm0b m0b vss {cwire}
cm0c m0c vss {cwire}
cq0a q0a vss {cwire}
cq0b q0b vss {cwire}
cq0 q0 vss {cwire}
cdi1 di1 vss {cwire}
cm1a m1a vss {cwire}
cm1b m1b vss {cwire}
cm1c m1c vss {cwire}
cq1a q1a vss {cwire}
cq1b q1b vss {cwire}
cq1 q1 vss {cwire}
cdi2 di2 vss {cwire}
cm2a m2a vss {cwire}
cm2b m2b vss {cwire}
cm2c m2c vss {cwire}
cq2a q2a vss {cwire}
cq2b q2b vss {cwire}
cq2 q2 vss {cwire}
cdi3 di3 vss {cwire}
cm3a m3a vss {cwire}
cm3b m3b vss {cwire}
cm3c m3c vss {cwire}
cq3a q3a vss {cwire}
cq3b q3b vss {cwire}
cq3 q3 vss {cwire}
cdi4 di4 vss {cwire}
cm4a m4a vss {cwire}
cm4b m4b vss {cwire}
cm4c m4c vss {cwire}
cq4a q4a vss {cwire}
cq4b q4b vss {cwire}
cq4 q4 vss {cwire}
cdi5 di5 vss {cwire}
cm5a m5a vss {cwire}
cm5b m5b vss {cwire}
cm5c m5c vss {cwire}
cq5a q5a vss {cwire}
cq5b q5b vss {cwire}
cq5 q5 vss {cwire}
cdi6 di6 vss {cwire}
cm6a m6a vss {cwire}
cm6b m6b vss {cwire}
cm6c m6c vss {cwire}
cq6a q6a vss {cwire}
cq6b q6b vss {cwire}
cq6 q6 vss {cwire}
cdi7 di7 vss {cwire}
cm7a m7a vss {cwire}
cm7b m7b vss {cwire}
cm7c m7c vss {cwire}
cq7a q7a vss {cwire}
cq7b q7b vss {cwire}
cq7 q7 vss {cwire}

.ends ser8to4
