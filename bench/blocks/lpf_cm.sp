filter output common mode, the operating point that the slicer benches drive the slicer at
.include corner.inc
.param input_cm={vdd*210/294}

vdd vdd 0 {vdd}

* bias block, back channel only
vvref vref_src 0 0.35
rvref vref_src vref 1k
vlow low 0 0
xbias vref low low low low low vdd vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vb_mux vb_ckbuf vdd 0 bias

* filter at the hybrid's output common mode, into the slicer held in reset
vcm in_cm 0 {input_cm}
xlpf in_cm in_cm vb_bc outp outn vdd 0 lpf
xslicer outp outn low low low low low low low out vdd 0 slicer
cout out 0 1f

.op
.save v(outp) v(outn) v(xlpf.ref)
.end
