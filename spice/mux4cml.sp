.subckt mux4cml d0 d1 d2 d3 db0 db1 db2 db3 p0 p1 p2 p3 vb outp outn vdd vss

* loads
rp vdd outp {480*rscale} $ 0.36 v per side at the 0.75 ma design current
rn vdd outn {480*rscale} $ as rp

* data pairs
n0p outp db0 s0 vss nmos_slvt l=20n nfin=64 $ slvt in triode keeps s0 within 0.15 v of the low output, 64 times the bias replica
n0n outn d0 s0 vss nmos_slvt l=20n nfin=64 $ as n0p
n1p outp db1 s1 vss nmos_slvt l=20n nfin=64 $ as n0p
n1n outn d1 s1 vss nmos_slvt l=20n nfin=64 $ as n0p
n2p outp db2 s2 vss nmos_slvt l=20n nfin=64 $ as n0p
n2n outn d2 s2 vss nmos_slvt l=20n nfin=64 $ as n0p
n3p outp db3 s3 vss nmos_slvt l=20n nfin=64 $ as n0p
n3n outn d3 s3 vss nmos_slvt l=20n nfin=64 $ as n0p

* pulse switches
nsw0 s0 p0 tail vss nmos_slvt l=20n nfin=64 $ under 0.1 v drop at 0.75 ma with vgs near 0.5 v, 64 times the bias replica
nsw1 s1 p1 tail vss nmos_slvt l=20n nfin=64 $ as nsw0
nsw2 s2 p2 tail vss nmos_slvt l=20n nfin=64 $ as nsw0
nsw3 s3 p3 tail vss nmos_slvt l=20n nfin=64 $ as nsw0

* tail
ntail tail vb vss vss nmos_slvt l=20n nfin=256 $ 64 times the bias replica tail, whose drain sits at this one's; wide, so its line stays below 0.35 v

* wiring
cs0 s0 vss {cwire}
cs1 s1 vss {cwire}
cs2 s2 vss {cwire}
cs3 s3 vss {cwire}
ct tail vss {cwire}
.ends mux4cml
