slicer noise, input-referred with the clock held at one level
.include corner.inc

.param clock=0
* the scripts set vcm to the filter's output common mode (lpf_cm.sp)
.param vcm={vdd*105/159}

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vin in 0 dc 0 ac 1
einp inp cm in 0 0.5
einn inn cm in 0 -0.5
vclk clk 0 {clock}
vofs ofs 0 0
xslicer inp inn clk ofs ofs ofs ofs ofs ofs out vdd 0 slicer

* logic input as the load
nloadp outb out vdd vdd pmos_lvt l=20n nfin=2
nloadn outb out 0 0 nmos_lvt l=20n nfin=2
cload out 0 1f

* the sweep finds the clock level that holds the integration nodes part way down, and the noise
* is taken at that level in a second run; the default solver, since klu breaks .noise
.options sparse
.dc vclk 0 {vdd} 2m
.noise v(xslicer.intp,xslicer.intn) vin dec 10 10meg 1g
.end
