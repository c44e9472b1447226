.subckt mux4cml d0 d1 d2 d3 db0 db1 db2 db3 p0 p1 p2 p3 vb outp outn vdd vss

* loads
rp vdd outp {360*rscale}
rn vdd outn {360*rscale}

* data pairs
n0p outp db0 s0 vss nmos_slvt l=20n nfin=72
n0n outn d0 s0 vss nmos_slvt l=20n nfin=72
n1p outp db1 s1 vss nmos_slvt l=20n nfin=72
n1n outn d1 s1 vss nmos_slvt l=20n nfin=72
n2p outp db2 s2 vss nmos_slvt l=20n nfin=72
n2n outn d2 s2 vss nmos_slvt l=20n nfin=72
n3p outp db3 s3 vss nmos_slvt l=20n nfin=72
n3n outn d3 s3 vss nmos_slvt l=20n nfin=72

* pulse switches
nsw0 s0 p0 tail vss nmos_slvt l=20n nfin=64
nsw1 s1 p1 tail vss nmos_slvt l=20n nfin=64
nsw2 s2 p2 tail vss nmos_slvt l=20n nfin=64
nsw3 s3 p3 tail vss nmos_slvt l=20n nfin=64

* tail
ntail tail vb vss vss nmos_lvt l=20n nfin=62

* bias line bypass
cvb vb vss {100f*cscale}

* wiring
cs0 s0 vss {cwire}
cs1 s1 vss {cwire}
cs2 s2 vss {cwire}
cs3 s3 vss {cwire}
ct tail vss {cwire}
.ends mux4cml
