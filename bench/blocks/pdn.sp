slice supply network with the package and both neighbours
.include corner.inc
.include pdn_draw.inc
.param tstop=1u
.param window=100n

xpackage vdd_drv vdd_dig vss nb1_vdd nb1_vss nb2_vdd nb2_vss package
xdecap_drv vdd_drv vss decap c=324p
xdecap_dig vdd_dig vss decap c=54p

* impedance probe, no dc
iprobe vss vdd_drv dc 0 ac 1

* vdd_dig draw; the driver's draw and the neighbours' data are in pdn_draw.inc
irest vdd_dig vss dc 5m
inb1_dc nb1_vdd nb1_vss dc 20m
inb2_dc nb2_vdd nb2_vss dc 20m
* 10 ma triangles, 25 ps wide, at every 4 ghz clock edge, with a width of 1e-18 because ngspice reads 0 as tstop
inb1_spike nb1_vdd nb1_vss pulse(0 10m 0 12.5p 12.5p 1e-18 125p)
inb2_spike nb2_vdd nb2_vss pulse(0 10m 0 12.5p 12.5p 1e-18 125p)

* rail difference for the measures
erails rails 0 vdd_drv vss 1
.save v(rails)

* ngspice -b evaluates .meas for one analysis only, so both run from here
.csparam tstop={tstop}
.csparam window={window}
.control
ac dec 200 100meg 2g
meas ac zmax max vm(rails)
meas ac zmax_freq max_at vm(rails)
tran 1p $&tstop 0 2p
meas tran ripple pp v(rails) from=$&window to=$&tstop
.endc
.end
