.subckt bias vref en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vdd vss

* v-to-i loop
* rtop lifts the reference drain to about the line voltage, so both mirror branches
* see the same drain voltage. the loop still sets i = vref/rlow.
ninp ota vref ocs vss nmos_slvt l=20n nfin=2   $ slvt so 0.75 ua per fin leaves 0.15 v on the tail resistor
ninn oda sense ocs vss nmos_slvt l=20n nfin=2   $ matches ninp
nlda oda oda vdd vdd pmos_lvt l=20n nfin=1   $ minimum, 1.6 ua
nldb ota oda vdd vdd pmos_lvt l=20n nfin=1   $ matches nlda
rtail ocs vss {50k*rscale}   $ about 3 ua for the ota
ccomp ota vdd {500f*cscale}   $ dominant pole, and keeps the mirror gate on vdd
nref top ota vdd vdd pmos_slvt l=20n nfin=4   $ 6.25 ua, a quarter of one line at the same density
rtop top sense {34k*rscale}   $ lifts the reference drain to 0.56 v, near the line voltage at ss
rlow sense vss {58k*rscale}   $ 6.25 ua with the ota offset, so 25 ua per line at tt

* enables
nienfc0p enb_fc0 en_fc0 vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienfc0n enb_fc0 en_fc0 vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienfc1p enb_fc1 en_fc1 vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienfc1n enb_fc1 en_fc1 vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienfc2p enb_fc2 en_fc2 vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienfc2n enb_fc2 en_fc2 vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienfc3p enb_fc3 en_fc3 vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienfc3n enb_fc3 en_fc3 vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienckp enb_ck en_ck vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienckn enb_ck en_ck vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienbcp enb_bc en_bc vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienbcn enb_bc en_bc vss vss nmos_rvt l=20n nfin=1   $ static, minimum

* lines, gate switched to keep the whole headroom for the mirror
ntnfc0 gfc0 en_fc0 ota vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpfc0 gfc0 enb_fc0 ota vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupfc0 gfc0 en_fc0 vdd vdd pmos_lvt l=20n nfin=1   $ holds the mirror off, minimum
nmfc0 vb_fc0 gfc0 vdd vdd pmos_slvt l=20n nfin=16   $ four times nref, weak inversion for 0.1 v of headroom at ss
ndfc0 vb_fc0 vb_fc0 vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
nofffc0 vb_fc0 enb_fc0 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc0 vb_fc0 vss {200f*cscale}   $ tail gate kicks under 1 mv, wake under 10 ns

ntnfc1 gfc1 en_fc1 ota vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpfc1 gfc1 enb_fc1 ota vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupfc1 gfc1 en_fc1 vdd vdd pmos_lvt l=20n nfin=1   $ holds the mirror off, minimum
nmfc1 vb_fc1 gfc1 vdd vdd pmos_slvt l=20n nfin=16   $ four times nref, weak inversion for 0.1 v of headroom at ss
ndfc1 vb_fc1 vb_fc1 vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
nofffc1 vb_fc1 enb_fc1 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc1 vb_fc1 vss {200f*cscale}   $ tail gate kicks under 1 mv, wake under 10 ns

ntnfc2 gfc2 en_fc2 ota vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpfc2 gfc2 enb_fc2 ota vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupfc2 gfc2 en_fc2 vdd vdd pmos_lvt l=20n nfin=1   $ holds the mirror off, minimum
nmfc2 vb_fc2 gfc2 vdd vdd pmos_slvt l=20n nfin=16   $ four times nref, weak inversion for 0.1 v of headroom at ss
ndfc2 vb_fc2 vb_fc2 vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
nofffc2 vb_fc2 enb_fc2 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc2 vb_fc2 vss {200f*cscale}   $ tail gate kicks under 1 mv, wake under 10 ns

ntnfc3 gfc3 en_fc3 ota vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpfc3 gfc3 enb_fc3 ota vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupfc3 gfc3 en_fc3 vdd vdd pmos_lvt l=20n nfin=1   $ holds the mirror off, minimum
nmfc3 vb_fc3 gfc3 vdd vdd pmos_slvt l=20n nfin=16   $ four times nref, weak inversion for 0.1 v of headroom at ss
ndfc3 vb_fc3 vb_fc3 vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
nofffc3 vb_fc3 enb_fc3 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc3 vb_fc3 vss {200f*cscale}   $ tail gate kicks under 1 mv, wake under 10 ns

ntnpre gpre en_fc0 ota vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntppre gpre enb_fc0 ota vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nuppre gpre en_fc0 vdd vdd pmos_lvt l=20n nfin=1   $ holds the mirror off, minimum
nmpre vb_pre gpre vdd vdd pmos_slvt l=20n nfin=16   $ four times nref, weak inversion for 0.1 v of headroom at ss
ndpre vb_pre vb_pre vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
noffpre vb_pre enb_fc0 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdpre vb_pre vss {200f*cscale}   $ tail gate kicks under 1 mv, wake under 10 ns

ntnck gck en_ck ota vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpck gck enb_ck ota vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupck gck en_ck vdd vdd pmos_lvt l=20n nfin=1   $ holds the mirror off, minimum
nmck vb_ck gck vdd vdd pmos_slvt l=20n nfin=16   $ four times nref, weak inversion for 0.1 v of headroom at ss
ndck vb_ck vb_ck vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
noffck vb_ck enb_ck vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdck vb_ck vss {200f*cscale}   $ tail gate kicks under 1 mv, wake under 10 ns

ntnbc gbc en_bc ota vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpbc gbc enb_bc ota vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupbc gbc en_bc vdd vdd pmos_lvt l=20n nfin=1   $ holds the mirror off, minimum
nmbc vb_bc gbc vdd vdd pmos_slvt l=20n nfin=16   $ four times nref, weak inversion for 0.1 v of headroom at ss
ndbc vb_bc vb_bc vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
noffbc vb_bc enb_bc vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdbc vb_bc vss {200f*cscale}   $ tail gate kicks under 1 mv, wake under 10 ns

cwota ota vss {cwire}
cwoda oda vss {cwire}
cwocs ocs vss {cwire}
cwtop top vss {cwire}
cwsense sense vss {cwire}
cwenbfc0 enb_fc0 vss {cwire}
cwenbfc1 enb_fc1 vss {cwire}
cwenbfc2 enb_fc2 vss {cwire}
cwenbfc3 enb_fc3 vss {cwire}
cwenbck enb_ck vss {cwire}
cwenbbc enb_bc vss {cwire}
cwgfc0 gfc0 vss {cwire}
cwgfc1 gfc1 vss {cwire}
cwgfc2 gfc2 vss {cwire}
cwgfc3 gfc3 vss {cwire}
cwgpre gpre vss {cwire}
cwgck gck vss {cwire}
cwgbc gbc vss {cwire}
.ends bias
