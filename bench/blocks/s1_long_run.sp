s1 long run, back-channel level at the filter output through a long run of zeros
.include corner.inc
.include s1_drive.inc

.param stop=97n
.param hyb=15

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vquiet quiet 0 0.7

* pad, lane and far end with its back-channel driver on s1_drive.inc
rterm pad vdd {50*rscale}
xpad pad vdd 0 pad
xchannel pad nb1 nb2 ck f_dq f_nb1 f_nb2 f_ck 0 channel
xfar f_dq f_ck fhyb drive quiet 0 farend
rnb1 nb1 quiet 50
rnb2 nb2 quiet 50
rfnb1 f_nb1 quiet 50
rfnb2 f_nb2 quiet 50
rck ck quiet 50

* forward driver and replica behind their pre-drivers, whose inputs are held at the multiplexer's
* crossing level; every pair then splits its tail, so the pad and the replica carry the mean
* currents of a random pattern through the driver's own output impedance, and the pattern is left out.
* ideal 4 ma and 1 ma sources in their place read the levels about 2 % high at tt
vmux mux 0 {vdd-0.18}
xpremain mux mux vb_pre mp mn vdd 0 predrv
xprepost mux mux vb_pre pp pn vdd 0 predrv
xdriver mp mn pp pn 0 vdd 0 vb_fc0 vb_fc1 vb_fc2 vb_fc3 pad dum_drv vdd 0 driver size=4
xreplica mp mn pp pn 0 vdd 0 vb_fc0 vb_fc1 vb_fc2 vb_fc3 rep dum_rep vdd 0 driver size=1
rdum_drv dum_drv vdd {25*rscale}
rdum_rep dum_rep vdd {100*rscale}
cw_mp mp 0 {cwire}
cw_mn mn 0 {cwire}
cw_pp pp 0 {cwire}
cw_pn pn 0 {cwire}
cw_rep rep 0 {cwire}
cw_dum_drv dum_drv 0 {cwire}
cw_dum_rep dum_rep 0 {cwire}

vh0 h0 0 {vdd*(hyb - 2*floor(hyb/2))}
vh1 h1 0 {vdd*(floor(hyb/2) - 2*floor(hyb/4))}
vh2 h2 0 {vdd*(floor(hyb/4) - 2*floor(hyb/8))}
vh3 h3 0 {vdd*(floor(hyb/8) - 2*floor(hyb/16))}
vh4 h4 0 {vdd*floor(hyb/16)}
xhybrid pad rep h4 h3 h2 h1 h0 vdd vref outp outn 0 hybrid
vref vref 0 0.35
xbias vref vdd vdd vdd vdd vdd vdd vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb vb_mux vb_ckbuf vdd 0 bias
xlpf outp outn vb lpfp lpfn vdig 0 lpf

* the slicer loads the filter, held in reset at trim code 0
xslicer lpfp lpfn 0 0 0 0 0 0 0 dec vdig 0 slicer
cdec dec 0 1f
cw_outp outp 0 {cwire}
cw_outn outn 0 {cwire}
cw_lpfp lpfp 0 {cwire}
cw_lpfn lpfn 0 {cwire}

.save v(lpfp) v(lpfn)
.tran 2p {stop} 0 5p
.end
