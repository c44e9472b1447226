.subckt bias vref en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vdd vss

* v-to-i loop
* The divider puts the reference drain near the line voltage, so the mirror sees
* the same drain voltage in both branches. The loop still sets I = vref/rlow.
ninp ota vref ocs vss nmos_slvt l=20n nfin=2   $ slvt so 1 ua per fin leaves 0.13 v on the tail resistor
ninn oda sense ocs vss nmos_slvt l=20n nfin=2   $ matches ninp
nlda oda oda vdd vdd pmos_lvt l=20n nfin=1   $ 2 ua, low gain load is enough
nldb ota oda vdd vdd pmos_lvt l=20n nfin=1   $ matches nlda
rtail ocs vss {36k*rscale}   $ about 4 ua for the ota
ccomp ota vdd {500f*cscale}   $ dominant pole, and keeps the mirror gate on vdd
nsref srcref vss vdd vdd pmos_lvt l=20n nfin=4   $ always-on copy of the line switch at the same density
nref top ota srcref vdd pmos_slvt l=20n nfin=4   $ 12.5 ua, half of one line
rtop top sense {15k*rscale}   $ lifts the reference drain to about 0.54 v
rlow sense vss {28k*rscale}   $ 0.35 v / 28 kohm = 12.5 ua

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

* lines
nsfc0 srcfc0 enb_fc0 vdd vdd pmos_lvt l=20n nfin=8   $ same density as nsref
nmfc0 vb_fc0 ota srcfc0 vdd pmos_slvt l=20n nfin=8   $ twice nref, 25 ua
ndfc0 vb_fc0 vb_fc0 vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
nofffc0 vb_fc0 enb_fc0 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc0 vb_fc0 vss {500f*cscale}   $ holds the line against tail gate kicks

nsfc1 srcfc1 enb_fc1 vdd vdd pmos_lvt l=20n nfin=8   $ same density as nsref
nmfc1 vb_fc1 ota srcfc1 vdd pmos_slvt l=20n nfin=8   $ twice nref, 25 ua
ndfc1 vb_fc1 vb_fc1 vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
nofffc1 vb_fc1 enb_fc1 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc1 vb_fc1 vss {500f*cscale}   $ holds the line against tail gate kicks

nsfc2 srcfc2 enb_fc2 vdd vdd pmos_lvt l=20n nfin=8   $ same density as nsref
nmfc2 vb_fc2 ota srcfc2 vdd pmos_slvt l=20n nfin=8   $ twice nref, 25 ua
ndfc2 vb_fc2 vb_fc2 vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
nofffc2 vb_fc2 enb_fc2 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc2 vb_fc2 vss {500f*cscale}   $ holds the line against tail gate kicks

nsfc3 srcfc3 enb_fc3 vdd vdd pmos_lvt l=20n nfin=8   $ same density as nsref
nmfc3 vb_fc3 ota srcfc3 vdd pmos_slvt l=20n nfin=8   $ twice nref, 25 ua
ndfc3 vb_fc3 vb_fc3 vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
nofffc3 vb_fc3 enb_fc3 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc3 vb_fc3 vss {500f*cscale}   $ holds the line against tail gate kicks

nspre srcpre enb_fc0 vdd vdd pmos_lvt l=20n nfin=8   $ same density as nsref
nmpre vb_pre ota srcpre vdd pmos_slvt l=20n nfin=8   $ twice nref, 25 ua
ndpre vb_pre vb_pre vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
noffpre vb_pre enb_fc0 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdpre vb_pre vss {500f*cscale}   $ holds the line against tail gate kicks

nsck srcck enb_ck vdd vdd pmos_lvt l=20n nfin=8   $ same density as nsref
nmck vb_ck ota srcck vdd pmos_slvt l=20n nfin=8   $ twice nref, 25 ua
ndck vb_ck vb_ck vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
noffck vb_ck enb_ck vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdck vb_ck vss {500f*cscale}   $ holds the line against tail gate kicks

nsbc srcbc enb_bc vdd vdd pmos_lvt l=20n nfin=8   $ same density as nsref
nmbc vb_bc ota srcbc vdd pmos_slvt l=20n nfin=8   $ twice nref, 25 ua
ndbc vb_bc vb_bc vss vss nmos_lvt l=20n nfin=1   $ line reference, one fin at 25 ua
noffbc vb_bc enb_bc vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdbc vb_bc vss {500f*cscale}   $ holds the line against tail gate kicks

cwota ota vss {cwire}
cwoda oda vss {cwire}
cwocs ocs vss {cwire}
cwsrcref srcref vss {cwire}
cwtop top vss {cwire}
cwsense sense vss {cwire}
cwenbfc0 enb_fc0 vss {cwire}
cwenbfc1 enb_fc1 vss {cwire}
cwenbfc2 enb_fc2 vss {cwire}
cwenbfc3 enb_fc3 vss {cwire}
cwenbck enb_ck vss {cwire}
cwenbbc enb_bc vss {cwire}
cwsrcfc0 srcfc0 vss {cwire}
cwsrcfc1 srcfc1 vss {cwire}
cwsrcfc2 srcfc2 vss {cwire}
cwsrcfc3 srcfc3 vss {cwire}
cwsrcpre srcpre vss {cwire}
cwsrcck srcck vss {cwire}
cwsrcbc srcbc vss {cwire}
.ends bias
