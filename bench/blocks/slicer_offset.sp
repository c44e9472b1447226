slicer offset, a staircase of differential levels at one trim code
.include corner.inc

.param code=0
* the scripts set vcm to the filter's output common mode at the corner (lpf_cm.sp); the default is
* the filter's reference divider
.param vcm={vdd*105/159}
.param period=500p
.param lo=-8m
.param step=1m
.param levels=17
.param warmup=2
.param maxstep=5p
.param stop={(warmup+levels+0.5)*period}
.param change={period/4}
.param magnitude={min(abs(code), 31)}

vdd vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}

* the clock rises in the middle of each level, with the phase selector's output resistance
vclock ckraw 0 pulse(0 {vdd} {period/2-12.5p} 25p 25p {period/2-25p} {period})
rclock ckraw clk 200
cclock clk 0 1f
cw_clk clk 0 {cwire}

* level count, stepped in the middle of the precharge phase; warmup cycles hold the first level
vcount count 0 pwl(
+ 0 0 {1*period+change} 0 {1*period+change+10p} 1 {2*period+change} 1
+ {2*period+change+10p} 2 {3*period+change} 2 {3*period+change+10p} 3 {4*period+change} 3
+ {4*period+change+10p} 4 {5*period+change} 4 {5*period+change+10p} 5 {6*period+change} 5
+ {6*period+change+10p} 6 {7*period+change} 6 {7*period+change+10p} 7 {8*period+change} 7
+ {8*period+change+10p} 8 {9*period+change} 8 {9*period+change+10p} 9 {10*period+change} 9
+ {10*period+change+10p} 10 {11*period+change} 10 {11*period+change+10p} 11 {12*period+change} 11
+ {12*period+change+10p} 12 {13*period+change} 12 {13*period+change+10p} 13 {14*period+change} 13
+ {14*period+change+10p} 14 {15*period+change} 14 {15*period+change+10p} 15 {16*period+change} 15
+ {16*period+change+10p} 16 {17*period+change} 16 {17*period+change+10p} 17 {18*period+change} 17
+ {18*period+change+10p} 18 {19*period+change} 18 {19*period+change+10p} 19 {20*period+change} 19
+ {20*period+change+10p} 20 {21*period+change} 20 {21*period+change+10p} 21 {22*period+change} 21
+ {22*period+change+10p} 22 {23*period+change} 22 {23*period+change+10p} 23 {24*period+change} 23
+ {24*period+change+10p} 24 {25*period+change} 24 {25*period+change+10p} 25
+ )
binp inps 0 v={vcm + (lo + step*max(0, min(levels - 1, v(count) - warmup)))/2}
binn inns 0 v={vcm - (lo + step*max(0, min(levels - 1, v(count) - warmup)))/2}

* filter output resistance
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 2f
cinn inn 0 2f

* trim code, sign on o5
vo5 o5 0 {code < 0 ? vdd : 0}
vo4 o4 0 {vdd*floor(magnitude/16)}
vo3 o3 0 {vdd*(floor(magnitude/8) - 2*floor(magnitude/16))}
vo2 o2 0 {vdd*(floor(magnitude/4) - 2*floor(magnitude/8))}
vo1 o1 0 {vdd*(floor(magnitude/2) - 2*floor(magnitude/4))}
vo0 o0 0 {vdd*(magnitude - 2*floor(magnitude/2))}

xslicer inp inn clk o5 o4 o3 o2 o1 o0 out vdd_slicer 0 slicer

* logic input as the load
nloadp outb out vdd vdd pmos_lvt l=20n nfin=2
nloadn outb out 0 0 nmos_lvt l=20n nfin=2
cload out 0 1f

* gear and a tighter reltol keep the latch's edges from stalling the step control
.options method=gear reltol=1e-4
.tran 5p {stop} 0 {maxstep}
.save v(out) v(clk) v(xslicer.intp) v(xslicer.intn) i(vslicer)
.end
