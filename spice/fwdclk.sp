.subckt fwdclk ckp ckn vb pad vdd vss

* cml buffer
nbufp outn ckp bufcs vss nmos_lvt l=20n nfin=48   $ full cmos input, wide for tail headroom
nbufn outp ckn bufcs vss nmos_lvt l=20n nfin=48   $ matches nbufp
nbuftail bufcs vb vss vss nmos_lvt l=20n nfin=40   $ about 0.7 ma at tt, tail in triode at ss
rbufp vdd outp {520*rscale}   $ keeps 0.3 v of swing at ss for the output pair
rbufn vdd outn {520*rscale}   $ matches rbufp

* output segment, post tail off
xcell outp outn vss vss vdd vss vb pad dum vss drvcell size=32
rterm vdd pad {50*rscale}   $ back termination
rdum vdd dum {25*rscale}   $ dummy load, same as the data driver

cwoutp outp vss {cwire}
cwoutn outn vss {cwire}
cwbufcs bufcs vss {cwire}
cwdum dum vss {cwire}
.ends fwdclk
