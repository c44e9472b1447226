.subckt fwdclk ckp ckn vb vbuf pad vdd vss

* cml buffer, three quarters of the mux4cml stack at its fin densities
nbufp outn ckp bufsrc vss nmos_slvt l=20n nfin=48   $ 48 fins keep the clock buffer's load as it was, 48 times the bias replica
nbufn outp ckn bufsrc vss nmos_slvt l=20n nfin=48   $ matches nbufp
nbufsw bufsrc vdd bufcs vss nmos_slvt l=20n nfin=48   $ always on, stands for the mux4cml pulse switch
nbuftail bufcs vbuf vss vss nmos_slvt l=20n nfin=192   $ 48 times the bias replica tail, 0.5625 ma
rbufp vdd outp {640*rscale}   $ 0.36 v swing, the level the bias loop holds
rbufn vdd outn {640*rscale}   $ matches rbufp

* output segment, post tail off
xcell outp outn vss vss vdd vss vb pad dum vss drvcell size=32
rterm vdd pad {50*rscale}   $ back termination
rdum vdd dum {25*rscale}   $ dummy load, same as the data driver

cwoutp outp vss {cwire}
cwoutn outn vss {cwire}
cwbufsrc bufsrc vss {cwire}
cwbufcs bufcs vss {cwire}
cwdum dum vss {cwire}
.ends fwdclk
