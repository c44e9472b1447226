.subckt predrv inp inn vb outp outn vdd vss

* loads
rp vdd outp {180*rscale} $ 2 ma gives 0.36 v per side at tt, 0.32 v at ss
rn vdd outn {180*rscale} $ as rp

* pair
nip outn inp tail vss nmos_lvt l=20n nfin=160 $ lvt, since slvt leaks 80 ua hot through the off side at 0.16 v vgs
nin outp inn tail vss nmos_lvt l=20n nfin=160 $ as nip

* tail
ntail tail vb vss vss nmos_lvt l=20n nfin=96 $ 96 fins rather than 80 give 2.0 ma at tt with the drain near 0.22 v

* wiring
ct tail vss {cwire}
.ends predrv
