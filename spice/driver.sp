.subckt driver mp mn pp pn tap2 tap1 tap0 vb0 vb1 vb2 vb3 pad dum vdd vss size=4

* thermometer decoder, post tail in cells below post_taps
* transmission-gate muxes keep every node driven for every code. the floating middle
* nodes of nand and nor stacks stopped the operating point at ff.
* the code is static, so the decoder and the enables are minimum drive.

* tap complements
ninv2p tapb2 tap2 vdd vdd pmos_rvt l=20n nfin=2
ninv2n tapb2 tap2 vss vss nmos_rvt l=20n nfin=2
ninv1p tapb1 tap1 vdd vdd pmos_rvt l=20n nfin=2
ninv1n tapb1 tap1 vss vss nmos_rvt l=20n nfin=2

* tap1 or tap0, tap1 and tap0
noran tapor tap1 vdd vss nmos_rvt l=20n nfin=2
norap tapor tapb1 vdd vdd pmos_rvt l=20n nfin=2
norbn tapor tapb1 tap0 vss nmos_rvt l=20n nfin=2
norbp tapor tap1 tap0 vdd pmos_rvt l=20n nfin=2
nandan tapand tap1 tap0 vss nmos_rvt l=20n nfin=2
nandap tapand tapb1 tap0 vdd pmos_rvt l=20n nfin=2
nandbn tapand tapb1 vss vss nmos_rvt l=20n nfin=2
nandbp tapand tap1 vss vdd pmos_rvt l=20n nfin=2

* abovek high for post_taps above k
nsel0an above0 tap2 vdd vss nmos_rvt l=20n nfin=2
nsel0ap above0 tapb2 vdd vdd pmos_rvt l=20n nfin=2
nsel0bn above0 tapb2 tapor vss nmos_rvt l=20n nfin=2
nsel0bp above0 tap2 tapor vdd pmos_rvt l=20n nfin=2
nsel1an above1 tap2 vdd vss nmos_rvt l=20n nfin=2
nsel1ap above1 tapb2 vdd vdd pmos_rvt l=20n nfin=2
nsel1bn above1 tapb2 tap1 vss nmos_rvt l=20n nfin=2
nsel1bp above1 tap2 tap1 vdd pmos_rvt l=20n nfin=2
nsel2an above2 tap2 vdd vss nmos_rvt l=20n nfin=2
nsel2ap above2 tapb2 vdd vdd pmos_rvt l=20n nfin=2
nsel2bn above2 tapb2 tapand vss nmos_rvt l=20n nfin=2
nsel2bp above2 tap2 tapand vdd pmos_rvt l=20n nfin=2
nsel4an above4 tap2 tapor vss nmos_rvt l=20n nfin=2
nsel4ap above4 tapb2 tapor vdd pmos_rvt l=20n nfin=2
nsel4bn above4 tapb2 vss vss nmos_rvt l=20n nfin=2
nsel4bp above4 tap2 vss vdd pmos_rvt l=20n nfin=2
nsel5an above5 tap2 tap1 vss nmos_rvt l=20n nfin=2
nsel5ap above5 tapb2 tap1 vdd pmos_rvt l=20n nfin=2
nsel5bn above5 tapb2 vss vss nmos_rvt l=20n nfin=2
nsel5bp above5 tap2 vss vdd pmos_rvt l=20n nfin=2

* tail enables
nmain0p main0 above0 vdd vdd pmos_rvt l=20n nfin=2
nmain0n main0 above0 vss vss nmos_rvt l=20n nfin=2
npost0p post0 main0 vdd vdd pmos_rvt l=20n nfin=2
npost0n post0 main0 vss vss nmos_rvt l=20n nfin=2
nmain1p main1 above1 vdd vdd pmos_rvt l=20n nfin=2
nmain1n main1 above1 vss vss nmos_rvt l=20n nfin=2
npost1p post1 main1 vdd vdd pmos_rvt l=20n nfin=2
npost1n post1 main1 vss vss nmos_rvt l=20n nfin=2
nmain2p main2 above2 vdd vdd pmos_rvt l=20n nfin=2
nmain2n main2 above2 vss vss nmos_rvt l=20n nfin=2
npost2p post2 main2 vdd vdd pmos_rvt l=20n nfin=2
npost2n post2 main2 vss vss nmos_rvt l=20n nfin=2
nmain3p main3 tap2 vdd vdd pmos_rvt l=20n nfin=2
nmain3n main3 tap2 vss vss nmos_rvt l=20n nfin=2
npost3p post3 main3 vdd vdd pmos_rvt l=20n nfin=2
npost3n post3 main3 vss vss nmos_rvt l=20n nfin=2
nmain4p main4 above4 vdd vdd pmos_rvt l=20n nfin=2
nmain4n main4 above4 vss vss nmos_rvt l=20n nfin=2
npost4p post4 main4 vdd vdd pmos_rvt l=20n nfin=2
npost4n post4 main4 vss vss nmos_rvt l=20n nfin=2
nmain5p main5 above5 vdd vdd pmos_rvt l=20n nfin=2
nmain5n main5 above5 vss vss nmos_rvt l=20n nfin=2
npost5p post5 main5 vdd vdd pmos_rvt l=20n nfin=2
npost5n post5 main5 vss vss nmos_rvt l=20n nfin=2

* wire load
cwtapb2 tapb2 vss {cwire}
cwtapb1 tapb1 vss {cwire}
cwtapor tapor vss {cwire}
cwtapand tapand vss {cwire}
cwabove0 above0 vss {cwire}
cwabove1 above1 vss {cwire}
cwabove2 above2 vss {cwire}
cwabove4 above4 vss {cwire}
cwabove5 above5 vss {cwire}
cwmain0 main0 vss {cwire}
cwmain1 main1 vss {cwire}
cwmain2 main2 vss {cwire}
cwmain3 main3 vss {cwire}
cwmain4 main4 vss {cwire}
cwmain5 main5 vss {cwire}
cwpost0 post0 vss {cwire}
cwpost1 post1 vss {cwire}
cwpost2 post2 vss {cwire}
cwpost3 post3 vss {cwire}
cwpost4 post4 vss {cwire}
cwpost5 post5 vss {cwire}

* segments, four to a bias group
xcell0 mp mn pp pn main0 post0 vb0 pad dum vss drvcell size={size}
xcell1 mp mn pp pn main1 post1 vb0 pad dum vss drvcell size={size}
xcell2 mp mn pp pn main2 post2 vb0 pad dum vss drvcell size={size}
xcell3 mp mn pp pn main3 post3 vb0 pad dum vss drvcell size={size}
xcell4 mp mn pp pn main4 post4 vb1 pad dum vss drvcell size={size}
xcell5 mp mn pp pn main5 post5 vb1 pad dum vss drvcell size={size}
xcell6 mp mn pp pn vdd vss vb1 pad dum vss drvcell size={size}
xcell7 mp mn pp pn vdd vss vb1 pad dum vss drvcell size={size}
xcell8 mp mn pp pn vdd vss vb2 pad dum vss drvcell size={size}
xcell9 mp mn pp pn vdd vss vb2 pad dum vss drvcell size={size}
xcell10 mp mn pp pn vdd vss vb2 pad dum vss drvcell size={size}
xcell11 mp mn pp pn vdd vss vb2 pad dum vss drvcell size={size}
xcell12 mp mn pp pn vdd vss vb3 pad dum vss drvcell size={size}
xcell13 mp mn pp pn vdd vss vb3 pad dum vss drvcell size={size}
xcell14 mp mn pp pn vdd vss vb3 pad dum vss drvcell size={size}
xcell15 mp mn pp pn vdd vss vb3 pad dum vss drvcell size={size}
.ends driver
