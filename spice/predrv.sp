.subckt predrv inp inn vb outp outn vdd vss

* loads
rp vdd outp {180*rscale} $ 0.36 v per side at the 2 ma design current
rn vdd outn {180*rscale} $ as rp

* pair
nip outn inp tail vss nmos_lvt l=20n nfin=160 $ lvt, since slvt leaks 80 ua hot through the off side at 0.16 v vgs; 160 times the bias replica
nin outp inn tail vss nmos_lvt l=20n nfin=160 $ as nip

* tail
ntail tail vb vss vss nmos_slvt l=20n nfin=320 $ 160 times the bias replica tail, whose drain sits at this one's; wide for 0.12 v at ss with 15 % low resistors

* wiring
ct tail vss {cwire}
.ends predrv
