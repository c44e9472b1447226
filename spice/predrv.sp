.subckt predrv inp inn vb outp outn vdd vss

* loads
rp vdd outp {180*rscale}
rn vdd outn {180*rscale}

* pair
nip outn inp tail vss nmos_lvt l=20n nfin=160
nin outp inn tail vss nmos_lvt l=20n nfin=160

* tail
ntail tail vb vss vss nmos_lvt l=20n nfin=96

* bias line bypass
cvb vb vss {100f*cscale}

* wiring
ct tail vss {cwire}
.ends predrv
