* nominal cells of slicer_mc_search.sp and slicer_mc_forward.sp, written by bench/slicer_mc.py --stimulus
xhybrid pad rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd_drv vref hyb_p hyb_n 0 hybrid
xlpf hyb_p hyb_n vb_bc lpf_p lpf_n vdd_dig 0 lpf
xslicer lpf_p lpf_n ck_slicer ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 bc_dec vdd_dig 0 slicer
xbias vref en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vb_mux vb_ckbuf vdd_dig 0 bias
