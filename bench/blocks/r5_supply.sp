vdd_drv ripple through the hybrid to the filter input
.include corner.inc
.param freq=100meg
.param ripple=10m
.param code=16

* rippled vdd_drv, pad, channel and far end
vdd vdd 0 sin({vdd} {ripple/2} {freq})
vdig vdig 0 {vdd}
vquiet quiet 0 0.7
vdrive drive 0 1
rterm pad vdd {50*rscale}
xpad pad vdd 0 pad
xchannel pad nb1 nb2 ck f_dq f_nb1 f_nb2 f_ck 0 channel
xfar f_dq f_ck fhyb drive quiet 0 farend
rnb1 nb1 quiet 50
rnb2 nb2 quiet 50
rfnb1 f_nb1 quiet 50
rfnb2 f_nb2 quiet 50
rck ck quiet 50

* hybrid and its filter, biased from the bias block
xhybrid pad rep h4 h3 h2 h1 h0 vdd vref outp outn 0 hybrid
vref vref 0 0.35
xbias vref 0 0 0 0 vdd vdd vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb vb_mux vb_ckbuf vdd 0 bias
xlpf outp outn vb lpfp lpfn vdig 0 lpf
* the slicer loads the filter, held in reset at trim code 0
xslicer lpfp lpfn sclk so5 so4 so3 so2 so1 so0 sout vdig 0 slicer
vsclk sclk 0 0
vso0 so0 0 0
vso1 so1 0 0
vso2 so2 0 0
vso3 so3 0 0
vso4 so4 0 0
vso5 so5 0 0

* trim code, bit k of code on hk
vh0 h0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vh1 h1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vh2 h2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vh3 h3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vh4 h4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* a zero on both drivers, held
ipad pad 0 8m
irep rep 0 2m

* filter input difference, two periods to settle and four measured
ediff diff 0 outp outn 1
.tran 1p {6/freq} 0 2p
.meas tran ripple_in pp v(diff) from={2/freq} to={6/freq}
.save v(diff)
.end
