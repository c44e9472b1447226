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

* the forward driver's mean currents, its pattern left out
ipad pad 0 4m
irep rep 0 1m

vh0 h0 0 {vdd*(hyb - 2*floor(hyb/2))}
vh1 h1 0 {vdd*(floor(hyb/2) - 2*floor(hyb/4))}
vh2 h2 0 {vdd*(floor(hyb/4) - 2*floor(hyb/8))}
vh3 h3 0 {vdd*(floor(hyb/8) - 2*floor(hyb/16))}
vh4 h4 0 {vdd*floor(hyb/16)}
xhybrid pad rep h4 h3 h2 h1 h0 vdd vref outp outn 0 hybrid
vref vref 0 0.35
xbias vref 0 0 0 0 vdd vdd vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb vb_mux vb_ckbuf vdd 0 bias
xlpf outp outn vb lpfp lpfn vdig 0 lpf

* the slicer's input pair as the filter's load
nloadp lpfp_d lpfp lpf_s 0 nmos_lvt l=20n nfin=4
nloadn lpfn_d lpfn lpf_s 0 nmos_lvt l=20n nfin=4
vloadd lpfp_d 0 0.7
vloadd2 lpfn_d 0 0.7
vloads lpf_s 0 0.1

.save v(lpfp) v(lpfn)
.tran 2p {stop} 0 5p
.end
