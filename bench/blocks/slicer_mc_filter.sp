slicer bench filter: gain, f0, first tail current and output common mode of one seed's filter and bias block
.include corner.inc
.include slicer_mc_filter.inc
.param input_cm={vdd*210/294}

* rails and reference
vdig vdd_dig 0 {vdd}
vvref vref_src 0 0.35
rvref vref_src vref 1k

* enables as the other slicer decks hold them
ven_fc0 en_fc0 0 0
ven_fc1 en_fc1 0 0
ven_fc2 en_fc2 0 0
ven_fc3 en_fc3 0 0
ven_ck en_ck 0 {vdd}
ven_bc en_bc 0 {vdd}
cload_vb_fc0 vb_fc0 0 10f
cload_vb_fc1 vb_fc1 0 10f
cload_vb_fc2 vb_fc2 0 10f
cload_vb_fc3 vb_fc3 0 10f
cload_vb_pre vb_pre 0 10f
cload_vb_ck vb_ck 0 10f
cload_vb_mux vb_mux 0 10f
cload_vb_ckbuf vb_ckbuf 0 10f
cw_vb_bc vb_bc 0 {cwire}

* filter from a 100 ohm source at the hybrid's output common mode, as r8_lpf drives it
vcm cm 0 {input_cm}
vin in 0 dc 0 ac 1
einp inp_src cm in 0 0.5
einn inn_src cm in 0 -0.5
rinp inp_src hyb_p 100
rinn inn_src hyb_n 100
cw_lpf_p lpf_p 0 {cwire}
cw_lpf_n lpf_n 0 {cwire}

* slicer held in reset at code 0
vck ck_slicer 0 0
vofs0 ofs0 0 0
vofs1 ofs1 0 0
vofs2 ofs2 0 0
vofs3 ofs3 0 0
vofs4 ofs4 0 0
vofs5 ofs5 0 0
cload bc_dec 0 1f

.save v(lpf_p) v(lpf_n) @n.xlpf.ntail1[ids]
.op
.ac dec 50 10meg 20g
.end
