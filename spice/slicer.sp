.subckt slicer inp inn clk o5 o4 o3 o2 o1 o0 out vdd vss
+ dv_ntail=0 dv_ninp=0 dv_ninn=0 dv_nlatn=0 dv_nlatp=0 dv_nlatnp=0 dv_nlatpp=0 dv_nrintp=0 dv_nrintn=0
+ dv_nrlatn=0 dv_nrlatp=0 dv_nsetp=0 dv_nsetn=0 dv_nrstp=0 dv_nrstn=0 dv_nqp1=0 dv_nqp2=0 dv_nqn1=0
+ dv_nqn2=0 dv_nqbp1=0 dv_nqbp2=0 dv_nqbn1=0 dv_nqbn2=0 dv_noutp=0 dv_noutn=0 dv_nsgnp=0 dv_nsgnn=0
+ dv_nselp0pa=0 dv_nselp0pb=0 dv_nselp0na=0 dv_nselp0nb=0 dv_nselbp0p=0 dv_nselbp0n=0 dv_nenp0p=0
+ dv_nenp0n=0 dv_nselp1pa=0 dv_nselp1pb=0 dv_nselp1na=0 dv_nselp1nb=0 dv_nselbp1p=0 dv_nselbp1n=0
+ dv_nenp1p=0 dv_nenp1n=0 dv_nselp2pa=0 dv_nselp2pb=0 dv_nselp2na=0 dv_nselp2nb=0 dv_nselbp2p=0
+ dv_nselbp2n=0 dv_nenp2p=0 dv_nenp2n=0 dv_nselp3pa=0 dv_nselp3pb=0 dv_nselp3na=0 dv_nselp3nb=0
+ dv_nselbp3p=0 dv_nselbp3n=0 dv_nenp3p=0 dv_nenp3n=0 dv_nselp4pa=0 dv_nselp4pb=0 dv_nselp4na=0
+ dv_nselp4nb=0 dv_nselbp4p=0 dv_nselbp4n=0 dv_nenp4p=0 dv_nenp4n=0 dv_nseln0pa=0 dv_nseln0pb=0
+ dv_nseln0na=0 dv_nseln0nb=0 dv_nselbn0p=0 dv_nselbn0n=0 dv_nenn0p=0 dv_nenn0n=0 dv_nseln1pa=0
+ dv_nseln1pb=0 dv_nseln1na=0 dv_nseln1nb=0 dv_nselbn1p=0 dv_nselbn1n=0 dv_nenn1p=0 dv_nenn1n=0
+ dv_nseln2pa=0 dv_nseln2pb=0 dv_nseln2na=0 dv_nseln2nb=0 dv_nselbn2p=0 dv_nselbn2n=0 dv_nenn2p=0
+ dv_nenn2n=0 dv_nseln3pa=0 dv_nseln3pb=0 dv_nseln3na=0 dv_nseln3nb=0 dv_nselbn3p=0 dv_nselbn3n=0
+ dv_nenn3p=0 dv_nenn3n=0 dv_nseln4pa=0 dv_nseln4pb=0 dv_nseln4na=0 dv_nseln4nb=0 dv_nselbn4p=0
+ dv_nselbn4n=0 dv_nenn4p=0 dv_nenn4n=0 dv_nswp0=0 dv_nswp1=0 dv_nswp2=0 dv_nswp3=0 dv_nswp4=0
+ dv_nswn0=0 dv_nswn1=0 dv_nswn2=0 dv_nswn3=0 dv_nswn4=0 dv_nholdp0=0 dv_nholdp1=0 dv_nholdp2=0
+ dv_nholdp3=0 dv_nholdp4=0 dv_nholdn0=0 dv_nholdn1=0 dv_nholdn2=0 dv_nholdn3=0 dv_nholdn4=0

* clocked tail and input pair
ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand={dv_ntail}  $ 4 fins resolve 2 mV inside half a period at ss
ninp intp inp tail vss nmos_lvt l=20n nfin=16 delvtrand={dv_ninp}  $ 16 fins keep random offset well inside the trim range
ninn intn inn tail vss nmos_lvt l=20n nfin=16 delvtrand={dv_ninn}  $ matches ninp

* cross-coupled latch
nlatn latn latp intp vss nmos_lvt l=20n nfin=4 delvtrand={dv_nlatn}  $ 4 fins regenerate fast at ss
nlatp latp latn intn vss nmos_lvt l=20n nfin=4 delvtrand={dv_nlatp}  $ matches nlatn
nlatnp latn latp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nlatnp}  $ restores the high side
nlatpp latp latn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nlatpp}  $ matches nlatnp

* precharge while clk is low
nrintp intp clk vdd vdd pmos_lvt l=20n nfin=12 delvtrand={dv_nrintp}  $ 12 fins recharge intp and its full trim in the low half cycle at ss
nrintn intn clk vdd vdd pmos_lvt l=20n nfin=12 delvtrand={dv_nrintn}  $ matches nrintp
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
* a positive code (o5 low) loads intn and so raises the decisions, as the offset search expects
nsgnp o5b o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nsgnp}  $ minimum logic
nsgnn o5b o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nsgnn}  $ minimum logic

* trim enables, low to switch a capacitor in
* every enable ends in an inverter, so that both sides hold their switch gates alike whatever the sign
nselp0pa selp0 o0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp0pa}  $ minimum logic
nselp0pb selp0 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp0pb}  $ minimum logic
nselp0na selp0 o0 selp0m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp0na}  $ minimum logic
nselp0nb selp0m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp0nb}  $ minimum logic
nselbp0p selbp0 selp0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbp0p}  $ minimum logic
nselbp0n selbp0 selp0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbp0n}  $ minimum logic
nenp0p enp0 selbp0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp0p}  $ minimum logic
nenp0n enp0 selbp0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp0n}  $ minimum logic
nselp1pa selp1 o1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp1pa}  $ minimum logic
nselp1pb selp1 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp1pb}  $ minimum logic
nselp1na selp1 o1 selp1m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp1na}  $ minimum logic
nselp1nb selp1m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp1nb}  $ minimum logic
nselbp1p selbp1 selp1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbp1p}  $ minimum logic
nselbp1n selbp1 selp1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbp1n}  $ minimum logic
nenp1p enp1 selbp1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp1p}  $ minimum logic
nenp1n enp1 selbp1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp1n}  $ minimum logic
nselp2pa selp2 o2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp2pa}  $ minimum logic
nselp2pb selp2 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp2pb}  $ minimum logic
nselp2na selp2 o2 selp2m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp2na}  $ minimum logic
nselp2nb selp2m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp2nb}  $ minimum logic
nselbp2p selbp2 selp2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbp2p}  $ minimum logic
nselbp2n selbp2 selp2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbp2n}  $ minimum logic
nenp2p enp2 selbp2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp2p}  $ minimum logic
nenp2n enp2 selbp2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp2n}  $ minimum logic
nselp3pa selp3 o3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp3pa}  $ minimum logic
nselp3pb selp3 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp3pb}  $ minimum logic
nselp3na selp3 o3 selp3m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp3na}  $ minimum logic
nselp3nb selp3m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp3nb}  $ minimum logic
nselbp3p selbp3 selp3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbp3p}  $ minimum logic
nselbp3n selbp3 selp3 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbp3n}  $ minimum logic
nenp3p enp3 selbp3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp3p}  $ minimum logic
nenp3n enp3 selbp3 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp3n}  $ minimum logic
nselp4pa selp4 o4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp4pa}  $ minimum logic
nselp4pb selp4 o5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselp4pb}  $ minimum logic
nselp4na selp4 o4 selp4m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp4na}  $ minimum logic
nselp4nb selp4m o5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselp4nb}  $ minimum logic
nselbp4p selbp4 selp4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbp4p}  $ minimum logic
nselbp4n selbp4 selp4 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbp4n}  $ minimum logic
nenp4p enp4 selbp4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenp4p}  $ minimum logic
nenp4n enp4 selbp4 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenp4n}  $ minimum logic
nseln0pa seln0 o0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln0pa}  $ minimum logic
nseln0pb seln0 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln0pb}  $ minimum logic
nseln0na seln0 o0 seln0m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln0na}  $ minimum logic
nseln0nb seln0m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln0nb}  $ minimum logic
nselbn0p selbn0 seln0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbn0p}  $ minimum logic
nselbn0n selbn0 seln0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbn0n}  $ minimum logic
nenn0p enn0 selbn0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn0p}  $ minimum logic
nenn0n enn0 selbn0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn0n}  $ minimum logic
nseln1pa seln1 o1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln1pa}  $ minimum logic
nseln1pb seln1 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln1pb}  $ minimum logic
nseln1na seln1 o1 seln1m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln1na}  $ minimum logic
nseln1nb seln1m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln1nb}  $ minimum logic
nselbn1p selbn1 seln1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbn1p}  $ minimum logic
nselbn1n selbn1 seln1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbn1n}  $ minimum logic
nenn1p enn1 selbn1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn1p}  $ minimum logic
nenn1n enn1 selbn1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn1n}  $ minimum logic
nseln2pa seln2 o2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln2pa}  $ minimum logic
nseln2pb seln2 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln2pb}  $ minimum logic
nseln2na seln2 o2 seln2m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln2na}  $ minimum logic
nseln2nb seln2m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln2nb}  $ minimum logic
nselbn2p selbn2 seln2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbn2p}  $ minimum logic
nselbn2n selbn2 seln2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbn2n}  $ minimum logic
nenn2p enn2 selbn2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn2p}  $ minimum logic
nenn2n enn2 selbn2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn2n}  $ minimum logic
nseln3pa seln3 o3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln3pa}  $ minimum logic
nseln3pb seln3 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln3pb}  $ minimum logic
nseln3na seln3 o3 seln3m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln3na}  $ minimum logic
nseln3nb seln3m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln3nb}  $ minimum logic
nselbn3p selbn3 seln3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbn3p}  $ minimum logic
nselbn3n selbn3 seln3 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbn3n}  $ minimum logic
nenn3p enn3 selbn3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn3p}  $ minimum logic
nenn3n enn3 selbn3 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn3n}  $ minimum logic
nseln4pa seln4 o4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln4pa}  $ minimum logic
nseln4pb seln4 o5b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nseln4pb}  $ minimum logic
nseln4na seln4 o4 seln4m vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln4na}  $ minimum logic
nseln4nb seln4m o5b vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nseln4nb}  $ minimum logic
nselbn4p selbn4 seln4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nselbn4p}  $ minimum logic
nselbn4n selbn4 seln4 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nselbn4n}  $ minimum logic
nenn4p enn4 selbn4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nenn4p}  $ minimum logic
nenn4n enn4 selbn4 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nenn4n}  $ minimum logic

* binary trim capacitors on the integration nodes
nswp0 intp enp0 trimp0 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nswp0}  $ pmos passes the precharged level
nswp1 intp enp1 trimp1 vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nswp1}  $ 2 fins keep the switch junction binary
nswp2 intp enp2 trimp2 vdd pmos_lvt l=20n nfin=4 delvtrand={dv_nswp2}  $ 4 fins keep the switch junction binary
nswp3 intp enp3 trimp3 vdd pmos_lvt l=20n nfin=8 delvtrand={dv_nswp3}  $ 8 fins keep the switch junction binary
nswp4 intp enp4 trimp4 vdd pmos_lvt l=20n nfin=16 delvtrand={dv_nswp4}  $ 16 fins keep the switch junction binary
nswn0 intn enn0 trimn0 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nswn0}  $ pmos passes the precharged level
nswn1 intn enn1 trimn1 vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nswn1}  $ 2 fins keep the switch junction binary
nswn2 intn enn2 trimn2 vdd pmos_lvt l=20n nfin=4 delvtrand={dv_nswn2}  $ 4 fins keep the switch junction binary
nswn3 intn enn3 trimn3 vdd pmos_lvt l=20n nfin=8 delvtrand={dv_nswn3}  $ 8 fins keep the switch junction binary
nswn4 intn enn4 trimn4 vdd pmos_lvt l=20n nfin=16 delvtrand={dv_nswn4}  $ 16 fins keep the switch junction binary

* unused trim capacitors are held at vdd
nholdp0 trimp0 selbp0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdp0}  $ minimum, only keeps the node from floating
nholdp1 trimp1 selbp1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdp1}  $ minimum, only keeps the node from floating
nholdp2 trimp2 selbp2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdp2}  $ minimum, only keeps the node from floating
nholdp3 trimp3 selbp3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdp3}  $ minimum, only keeps the node from floating
nholdp4 trimp4 selbp4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdp4}  $ minimum, only keeps the node from floating
nholdn0 trimn0 selbn0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdn0}  $ minimum, only keeps the node from floating
nholdn1 trimn1 selbn1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdn1}  $ minimum, only keeps the node from floating
nholdn2 trimn2 selbn2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdn2}  $ minimum, only keeps the node from floating
nholdn3 trimn3 selbn3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdn3}  $ minimum, only keeps the node from floating
nholdn4 trimn4 selbn4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nholdn4}  $ minimum, only keeps the node from floating

* base capacitance sets the trim step
cbasep intp vss {6.3f*cscale}
cbasen intn vss {6.3f*cscale}

* each is 2^k times 0.5 fF less the 0.15 fF wire load of its node, so the weights stay binary
ctrimp0 trimp0 vss {0.35f*cscale}
ctrimp1 trimp1 vss {0.85f*cscale}
ctrimp2 trimp2 vss {1.85f*cscale}
ctrimp3 trimp3 vss {3.85f*cscale}
ctrimp4 trimp4 vss {7.85f*cscale}
ctrimn0 trimn0 vss {0.35f*cscale}
ctrimn1 trimn1 vss {0.85f*cscale}
ctrimn2 trimn2 vss {1.85f*cscale}
ctrimn3 trimn3 vss {3.85f*cscale}
ctrimn4 trimn4 vss {7.85f*cscale}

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
cwselp0 selp0 vss {cwire}
cwselp1 selp1 vss {cwire}
cwselp2 selp2 vss {cwire}
cwselp3 selp3 vss {cwire}
cwselp4 selp4 vss {cwire}
cwseln0 seln0 vss {cwire}
cwseln1 seln1 vss {cwire}
cwseln2 seln2 vss {cwire}
cwseln3 seln3 vss {cwire}
cwseln4 seln4 vss {cwire}
cwselbp0 selbp0 vss {cwire}
cwselbp1 selbp1 vss {cwire}
cwselbp2 selbp2 vss {cwire}
cwselbp3 selbp3 vss {cwire}
cwselbp4 selbp4 vss {cwire}
cwselbn0 selbn0 vss {cwire}
cwselbn1 selbn1 vss {cwire}
cwselbn2 selbn2 vss {cwire}
cwselbn3 selbn3 vss {cwire}
cwselbn4 selbn4 vss {cwire}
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
cwselp0m selp0m vss {cwire}
cwselp1m selp1m vss {cwire}
cwselp2m selp2m vss {cwire}
cwselp3m selp3m vss {cwire}
cwselp4m selp4m vss {cwire}
cwseln0m seln0m vss {cwire}
cwseln1m seln1m vss {cwire}
cwseln2m seln2m vss {cwire}
cwseln3m seln3m vss {cwire}
cwseln4m seln4m vss {cwire}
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
