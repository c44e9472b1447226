.subckt fwdclk ckp ckn vb pad vdd vss

* cml buffer
nbufp outn ckp bufcs vss nmos_lvt l=20n nfin=32   $ full cmos input, wide for tail headroom
nbufn outp ckn bufcs vss nmos_lvt l=20n nfin=32   $ matches nbufp
nbuftail bufcs vb vss vss nmos_lvt l=20n nfin=36   $ 0.75 ma, 20 % over the mirror ratio for its low drain
rbufp vdd outp {440*rscale}   $ 0.33 v swing at 0.75 ma
rbufn vdd outn {440*rscale}   $ matches rbufp

* output segment, post tail off
xcell outp outn vss vss vdd vss vb pad dum vss drvcell size=32
rterm vdd pad {50*rscale}   $ back termination
rdum vdd dum {25*rscale}   $ dummy load, same as the data driver

cwoutp outp vss {cwire}
cwoutn outn vss {cwire}
cwbufcs bufcs vss {cwire}
cwdum dum vss {cwire}
.ends fwdclk
