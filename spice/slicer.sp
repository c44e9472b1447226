.subckt slicer inp inn clk o5 o4 o3 o2 o1 o0 out vdd vss
+ dv_ntail=0 dv_ninp=0 dv_ninn=0 dv_nlatn=0 dv_nlatp=0 dv_nlatnp=0 dv_nlatpp=0 dv_nrintp=0 dv_nrintn=0
+ dv_nrlatn=0 dv_nrlatp=0 dv_nsetp=0 dv_nsetn=0 dv_nrstp=0 dv_nrstn=0 dv_nqp1=0 dv_nqp2=0 dv_nqn1=0
+ dv_nqn2=0 dv_nqbp1=0 dv_nqbp2=0 dv_nqbn1=0 dv_nqbn2=0 dv_noutp=0 dv_noutn=0 dv_nsgnp=0 dv_nsgnn=0
+ dv_nenp0pa=0 dv_nenp0pb=0 dv_nenp0na=0 dv_nenp0nb=0 dv_nenp1pa=0 dv_nenp1pb=0 dv_nenp1na=0 dv_nenp1nb=0
+ dv_nenp2pa=0 dv_nenp2pb=0 dv_nenp2na=0 dv_nenp2nb=0 dv_nenp3pa=0 dv_nenp3pb=0 dv_nenp3na=0 dv_nenp3nb=0
+ dv_nenp4pa=0 dv_nenp4pb=0 dv_nenp4na=0 dv_nenp4nb=0 dv_nenn0pa=0 dv_nenn0pb=0 dv_nenn0na=0 dv_nenn0nb=0
+ dv_nenn1pa=0 dv_nenn1pb=0 dv_nenn1na=0 dv_nenn1nb=0 dv_nenn2pa=0 dv_nenn2pb=0 dv_nenn2na=0 dv_nenn2nb=0
+ dv_nenn3pa=0 dv_nenn3pb=0 dv_nenn3na=0 dv_nenn3nb=0 dv_nenn4pa=0 dv_nenn4pb=0 dv_nenn4na=0 dv_nenn4nb=0
+ dv_nswp0=0 dv_nswp1=0 dv_nswp2=0 dv_nswp3=0 dv_nswp4=0 dv_nswn0=0 dv_nswn1=0 dv_nswn2=0 dv_nswn3=0
+ dv_nswn4=0
+ cunit=0.5f

* clocked tail and input pair
ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand={dv_ntail}  $ 4 fins resolve 2 mV inside half a period at ss
ninp intp inp tail vss nmos_lvt l=20n nfin=16 delvtrand={dv_ninp}  $ 16 fins hold random offset well inside the trim range
ninn intn inn tail vss nmos_lvt l=20n nfin=16 delvtrand={dv_ninn}  $ matches ninp

* cross-coupled latch
nlatn latn latp intp vss nmos_lvt l=20n nfin=4 delvtrand={dv_nlatn}  $ 4 fins regenerate fast at ss
nlatp latp latn intn vss nmos_lvt l=20n nfin=4 delvtrand={dv_nlatp}  $ matches nlatn
nlatnp latn latp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nlatnp}  $ restores the high side
nlatpp latp latn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nlatpp}  $ matches nlatnp

* precharge while clk is low
nrintp intp clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nrintp}  $ 2 fins recharge intp and its trim in the low half cycle
nrintn intn clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nrintn}  $ matches nrintp
nrlatn latn clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nrlatn}  $ minimum, small node
nrlatp latp clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nrlatp}  $ matches nrlatn

* equal loads for latn and latp
nsetp set latn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nsetp}  $ minimum, a state-free load on latn
nsetn set latn vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nsetn}  $ minimum
nrstp rst latp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nrstp}  $ minimum, matches the set inverter
nrstn rst latp vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nrstn}  $ minimum

* nor sr latch holds the decision
nqp1 qm rst vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nqp1}  $ minimum logic
nqp2 q qb qm vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nqp2}  $ minimum logic
nqn1 q rst vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nqn1}  $ minimum logic
nqn2 q qb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nqn2}  $ minimum logic
nqbp1 qbm set vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nqbp1}  $ minimum logic
nqbp2 qb q qbm vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nqbp2}  $ minimum logic
nqbn1 qb set vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nqbn1}  $ minimum logic
nqbn2 qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nqbn2}  $ minimum logic

* output driver
noutp out qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_noutp}  $ 2 fins drive the logic input and its wire
noutn out qb vss vss nmos_lvt l=20n nfin=2 delvtrand={dv_noutn}  $ matches noutp

* trim sign
nsgnp o5b o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nsgnp}  $ minimum logic
nsgnn o5b o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nsgnn}  $ minimum logic

* trim enables, low to switch a capacitor in
nenp0pa enp0 o0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp0pa}  $ minimum logic
nenp0pb enp0 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp0pb}  $ minimum logic
nenp0na enp0 o0 enp0m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp0na}  $ minimum logic
nenp0nb enp0m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp0nb}  $ minimum logic
nenp1pa enp1 o1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp1pa}  $ minimum logic
nenp1pb enp1 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp1pb}  $ minimum logic
nenp1na enp1 o1 enp1m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp1na}  $ minimum logic
nenp1nb enp1m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp1nb}  $ minimum logic
nenp2pa enp2 o2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp2pa}  $ minimum logic
nenp2pb enp2 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp2pb}  $ minimum logic
nenp2na enp2 o2 enp2m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp2na}  $ minimum logic
nenp2nb enp2m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp2nb}  $ minimum logic
nenp3pa enp3 o3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp3pa}  $ minimum logic
nenp3pb enp3 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp3pb}  $ minimum logic
nenp3na enp3 o3 enp3m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp3na}  $ minimum logic
nenp3nb enp3m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp3nb}  $ minimum logic
nenp4pa enp4 o4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp4pa}  $ minimum logic
nenp4pb enp4 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp4pb}  $ minimum logic
nenp4na enp4 o4 enp4m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp4na}  $ minimum logic
nenp4nb enp4m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp4nb}  $ minimum logic
nenn0pa enn0 o0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn0pa}  $ minimum logic
nenn0pb enn0 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn0pb}  $ minimum logic
nenn0na enn0 o0 enn0m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn0na}  $ minimum logic
nenn0nb enn0m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn0nb}  $ minimum logic
nenn1pa enn1 o1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn1pa}  $ minimum logic
nenn1pb enn1 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn1pb}  $ minimum logic
nenn1na enn1 o1 enn1m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn1na}  $ minimum logic
nenn1nb enn1m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn1nb}  $ minimum logic
nenn2pa enn2 o2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn2pa}  $ minimum logic
nenn2pb enn2 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn2pb}  $ minimum logic
nenn2na enn2 o2 enn2m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn2na}  $ minimum logic
nenn2nb enn2m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn2nb}  $ minimum logic
nenn3pa enn3 o3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn3pa}  $ minimum logic
nenn3pb enn3 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn3pb}  $ minimum logic
nenn3na enn3 o3 enn3m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn3na}  $ minimum logic
nenn3nb enn3m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn3nb}  $ minimum logic
nenn4pa enn4 o4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn4pa}  $ minimum logic
nenn4pb enn4 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn4pb}  $ minimum logic
nenn4na enn4 o4 enn4m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn4na}  $ minimum logic
nenn4nb enn4m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn4nb}  $ minimum logic

* binary trim capacitors on the integration nodes
nswp0 intp enp0 trimp0 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nswp0}  $ pmos passes the precharged level
nswp1 intp enp1 trimp1 vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nswp1}  $ 2 fins keep switch and junction in step with the capacitor
nswp2 intp enp2 trimp2 vdd pmos_lvt l=20n nfin=4 delvtrand={dv_nswp2}  $ 4 fins keep switch and junction in step with the capacitor
nswp3 intp enp3 trimp3 vdd pmos_lvt l=20n nfin=8 delvtrand={dv_nswp3}  $ 8 fins keep switch and junction in step with the capacitor
nswp4 intp enp4 trimp4 vdd pmos_lvt l=20n nfin=16 delvtrand={dv_nswp4}  $ 16 fins keep switch and junction in step with the capacitor
nswn0 intn enn0 trimn0 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nswn0}  $ pmos passes the precharged level
nswn1 intn enn1 trimn1 vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nswn1}  $ 2 fins keep switch and junction in step with the capacitor
nswn2 intn enn2 trimn2 vdd pmos_lvt l=20n nfin=4 delvtrand={dv_nswn2}  $ 4 fins keep switch and junction in step with the capacitor
nswn3 intn enn3 trimn3 vdd pmos_lvt l=20n nfin=8 delvtrand={dv_nswn3}  $ 8 fins keep switch and junction in step with the capacitor
nswn4 intn enn4 trimn4 vdd pmos_lvt l=20n nfin=16 delvtrand={dv_nswn4}  $ 16 fins keep switch and junction in step with the capacitor

ctrimp0 trimp0 vss {1*cunit*cscale}
ctrimp1 trimp1 vss {2*cunit*cscale}
ctrimp2 trimp2 vss {4*cunit*cscale}
ctrimp3 trimp3 vss {8*cunit*cscale}
ctrimp4 trimp4 vss {16*cunit*cscale}
ctrimn0 trimn0 vss {1*cunit*cscale}
ctrimn1 trimn1 vss {2*cunit*cscale}
ctrimn2 trimn2 vss {4*cunit*cscale}
ctrimn3 trimn3 vss {8*cunit*cscale}
ctrimn4 trimn4 vss {16*cunit*cscale}

cwtail tail vss {cwire}
cwintp intp vss {cwire}
cwintn intn vss {cwire}
cwlatp latp vss {cwire}
cwlatn latn vss {cwire}
cwset set vss {cwire}
cwrst rst vss {cwire}
cwq q vss {cwire}
cwqb qb vss {cwire}
cwqm qm vss {cwire}
cwqbm qbm vss {cwire}
cwo5b o5b vss {cwire}
cwenp0 enp0 vss {cwire}
cwenp1 enp1 vss {cwire}
cwenp2 enp2 vss {cwire}
cwenp3 enp3 vss {cwire}
cwenp4 enp4 vss {cwire}
cwenn0 enn0 vss {cwire}
cwenn1 enn1 vss {cwire}
cwenn2 enn2 vss {cwire}
cwenn3 enn3 vss {cwire}
cwenn4 enn4 vss {cwire}
cwenp0m enp0m vss {cwire}
cwenp1m enp1m vss {cwire}
cwenp2m enp2m vss {cwire}
cwenp3m enp3m vss {cwire}
cwenp4m enp4m vss {cwire}
cwenn0m enn0m vss {cwire}
cwenn1m enn1m vss {cwire}
cwenn2m enn2m vss {cwire}
cwenn3m enn3m vss {cwire}
cwenn4m enn4m vss {cwire}
cwtrimp0 trimp0 vss {cwire}
cwtrimp1 trimp1 vss {cwire}
cwtrimp2 trimp2 vss {cwire}
cwtrimp3 trimp3 vss {cwire}
cwtrimp4 trimp4 vss {cwire}
cwtrimn0 trimn0 vss {cwire}
cwtrimn1 trimn1 vss {cwire}
cwtrimn2 trimn2 vss {cwire}
cwtrimn3 trimn3 vss {cwire}
cwtrimn4 trimn4 vss {cwire}
.ends slicer
