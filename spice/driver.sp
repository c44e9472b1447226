.subckt driver mp mn pp pn tap2 tap1 tap0 vb0 vb1 vb2 vb3 pad dum vdd vss size=4

* thermometer decoder, post tail in cells below post_taps
np0a x0a tap2 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
np0b x0b tap1 x0a vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
np0c main0 tap0 x0b vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nn0a main0 tap2 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
nn0b main0 tap1 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
nn0c main0 tap0 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive

np1a x1a tap2 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
np1b main1 tap1 x1a vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nn1a main1 tap2 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
nn1b main1 tap1 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive

np2a x2a tap2 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
np2b main2 tap1 x2a vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
np2c main2 tap0 x2a vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nn2a main2 tap2 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
nn2b main2 tap1 x2b vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
nn2c x2b tap0 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive

np3a main3 tap2 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nn3a main3 tap2 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive

np4a main4 tap2 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
np4b x4a tap1 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
np4c main4 tap0 x4a vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nn4a main4 tap2 x4b vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
nn4b x4b tap1 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
nn4c x4b tap0 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive

np5a main5 tap2 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
np5b main5 tap1 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nn5a main5 tap2 x5a vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
nn5b x5a tap1 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive

* post enables
npi0 post0 main0 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nni0 post0 main0 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
npi1 post1 main1 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nni1 post1 main1 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
npi2 post2 main2 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nni2 post2 main2 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
npi3 post3 main3 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nni3 post3 main3 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
npi4 post4 main4 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nni4 post4 main4 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive
npi5 post5 main5 vdd vdd pmos_rvt l=20n nfin=2   $ static code, minimum drive
nni5 post5 main5 vss vss nmos_rvt l=20n nfin=2   $ static code, minimum drive

cwx0a x0a vss {cwire}
cwx0b x0b vss {cwire}
cwx1a x1a vss {cwire}
cwx2a x2a vss {cwire}
cwx2b x2b vss {cwire}
cwx4a x4a vss {cwire}
cwx4b x4b vss {cwire}
cwx5a x5a vss {cwire}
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
