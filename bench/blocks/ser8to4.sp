ser8to4 with its four muxes, loaded by both cml multiplexers and ckbuf4g
.include corner.inc
.include ser8to4_data.inc

.param ui=62.5p
.param cycle={8*ui}
.param first=300p
.param edge=15p
.param settled={first+cycle}
* the 24 words of ser8to4_data.inc and two more to drain
.param tstop={first+26*cycle}

vser vdd 0 {vdd}

* eight 2 ghz phases through 50 ohm
vck0 cks0 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {cycle/2-edge} {cycle})
vck1 cks1 0 pulse(0 {vdd} {first+ui-edge/2} {edge} {edge} {cycle/2-edge} {cycle})
vck2 cks2 0 pulse(0 {vdd} {first+2*ui-edge/2} {edge} {edge} {cycle/2-edge} {cycle})
vck3 cks3 0 pulse(0 {vdd} {first+3*ui-edge/2} {edge} {edge} {cycle/2-edge} {cycle})
vck4 cks4 0 pulse(0 {vdd} {first+4*ui-edge/2} {edge} {edge} {cycle/2-edge} {cycle})
vck5 cks5 0 pulse(0 {vdd} {first+5*ui-edge/2} {edge} {edge} {cycle/2-edge} {cycle})
vck6 cks6 0 pulse(0 {vdd} {first+6*ui-edge/2} {edge} {edge} {cycle/2-edge} {cycle})
vck7 cks7 0 pulse(0 {vdd} {first+7*ui-edge/2} {edge} {edge} {cycle/2-edge} {cycle})
rck0 cks0 ck0 50
rck1 cks1 ck1 50
rck2 cks2 ck2 50
rck3 cks3 ck3 50
rck4 cks4 ck4 50
rck5 cks5 ck5 50
rck6 cks6 ck6 50
rck7 cks7 ck7 50

xser d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdd 0 ser8to4

* both cml multiplexers, with their pulses from ckbuf4g and their tails from the bias block
vload vload 0 {vdd}
vvref vref_src 0 0.35
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
xbias vref en en en en en en vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vb_mux vb_ckbuf vload 0 bias
xckbuf4g ck4g0 ck4g1 ck4g2 ck4g3 phi0 phi1 phi2 phi3 ckq0 ckq1 ckq2 ckq3 vb_ckbuf vload 0 ckbuf4g
xmain s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi0 phi1 phi2 phi3 vb_mux main_p main_n vload 0 mux4cml
xpost s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi1 phi2 phi3 phi0 vb_mux post_p post_n vload 0 mux4cml

* 4 ghz quadrature clocks through 50 ohm
vck4g0 ck4gs0 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vck4g1 ck4gs1 0 pulse(0 {vdd} {first+ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vck4g2 ck4gs2 0 pulse(0 {vdd} {first+2*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vck4g3 ck4gs3 0 pulse(0 {vdd} {first+3*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
rck4g0 ck4gs0 ck4g0 50
rck4g1 ck4gs1 ck4g1 50
rck4g2 ck4gs2 ck4g2 50
rck4g3 ck4gs3 ck4g3 50

.tran 1p {tstop} 0 1p
.save v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)
.save v(s0) v(sb0) v(s1) v(sb1) v(s2) v(sb2) v(s3) v(sb3) v(xser.rkp) v(xser.rkn) i(vser)

* supply current over whole cycles after the first two words
.meas tran ser_supply avg i(vser) from={first+2*cycle} to={tstop}
.meas tran ser_current_ma param='abs(ser_supply)*1e3'

* rank clock; both legs must reach the rails
.meas tran rkp_low min v(xser.rkp) from={settled} to={tstop}
.meas tran rkn_low min v(xser.rkn) from={settled} to={tstop}
.meas tran rkp_high max v(xser.rkp) from={settled} to={tstop}
.meas tran rkn_high max v(xser.rkn) from={settled} to={tstop}
.meas tran rank_clock_low_mv param='max(rkp_low,rkn_low)*1e3'
.meas tran rank_clock_high_mv param='min(rkp_high,rkn_high)*1e3'

* output kicks from the cml gates
.meas tran s0_high max v(s0) from={settled} to={tstop}
.meas tran s1_high max v(s1) from={settled} to={tstop}
.meas tran s2_high max v(s2) from={settled} to={tstop}
.meas tran s3_high max v(s3) from={settled} to={tstop}
.meas tran sb0_high max v(sb0) from={settled} to={tstop}
.meas tran sb1_high max v(sb1) from={settled} to={tstop}
.meas tran sb2_high max v(sb2) from={settled} to={tstop}
.meas tran sb3_high max v(sb3) from={settled} to={tstop}
.meas tran s0_low min v(s0) from={settled} to={tstop}
.meas tran s1_low min v(s1) from={settled} to={tstop}
.meas tran s2_low min v(s2) from={settled} to={tstop}
.meas tran s3_low min v(s3) from={settled} to={tstop}
.meas tran sb0_low min v(sb0) from={settled} to={tstop}
.meas tran sb1_low min v(sb1) from={settled} to={tstop}
.meas tran sb2_low min v(sb2) from={settled} to={tstop}
.meas tran sb3_low min v(sb3) from={settled} to={tstop}
.meas tran ser_out_high_mv param='max(max(max(s0_high,s1_high),max(s2_high,s3_high)),max(max(sb0_high,sb1_high),max(sb2_high,sb3_high)))*1e3'
.meas tran ser_out_low_mv param='min(min(min(s0_low,s1_low),min(s2_low,s3_low)),min(min(sb0_low,sb1_low),min(sb2_low,sb3_low)))*1e3'

.end
