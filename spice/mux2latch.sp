.subckt mux2latch a b ck out outb vdd vss

* clock delay line
nn1 k1 ck vss vss nmos_lvt l=20n nfin=1 $ min load, lvt to keep ss inside 1.5 ui
np1 k1 ck vdd vdd pmos_lvt l=20n nfin=1 $ min load, lvt to keep ss inside 1.5 ui
nn2 k2 k1 vss vss nmos_lvt l=20n nfin=1 $ delay stage, lvt as above
np2 k2 k1 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage, lvt as above
nn3 k3 k2 vss vss nmos_rvt l=20n nfin=2 $ drives both clock legs
np3 k3 k2 vdd vdd pmos_rvt l=20n nfin=2 $ drives both clock legs
nn4 ckp k3 vss vss nmos_rvt l=20n nfin=2 $ drives 14 clock fins
np4 ckp k3 vdd vdd pmos_rvt l=20n nfin=2 $ drives 14 clock fins

* an always-on pass gate matches the delay of the ckp inverter, so that both
* clock legs switch together and the mux shows no rise-fall skew
nn5 ckn vdd k3 vss nmos_rvt l=20n nfin=2 $ matches the ckp inverter
np5 ckn vss k3 vdd pmos_rvt l=20n nfin=2 $ matches the ckp inverter

* latch on a, open while ck high
nn10 la1 ckp a vss nmos_rvt l=20n nfin=1 $ min pass gate, input rests for 2 ui
np10 la1 ckn a vdd pmos_rvt l=20n nfin=1 $ min pass gate, input rests for 2 ui
nn11 la2 la1 vss vss nmos_rvt l=20n nfin=1 $ min, settles long before use
np11 la2 la1 vdd vdd pmos_rvt l=20n nfin=1 $ min, settles long before use
nn12 la3 la2 vss vss nmos_rvt l=20n nfin=1 $ min, settles long before use
np12 la3 la2 vdd vdd pmos_rvt l=20n nfin=1 $ min, settles long before use
nn13 la1 ckn la3 vss nmos_rvt l=20n nfin=1 $ min keeper gate
np13 la1 ckp la3 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* flip-flop on b, master open while ck high
nn20 lb1 ckp b vss nmos_rvt l=20n nfin=1 $ min pass gate, input rests for 2 ui
np20 lb1 ckn b vdd pmos_rvt l=20n nfin=1 $ min pass gate, input rests for 2 ui
nn21 lb2 lb1 vss vss nmos_rvt l=20n nfin=1 $ min, drives the slave gate
np21 lb2 lb1 vdd vdd pmos_rvt l=20n nfin=1 $ min, drives the slave gate
nn22 lb3 lb2 vss vss nmos_rvt l=20n nfin=1 $ min keeper
np22 lb3 lb2 vdd vdd pmos_rvt l=20n nfin=1 $ min keeper
nn23 lb1 ckn lb3 vss nmos_rvt l=20n nfin=1 $ min keeper gate
np23 lb1 ckp lb3 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* slave, open while ck low
nn24 lb4 ckn lb2 vss nmos_rvt l=20n nfin=1 $ min pass gate, output hidden by the mux
np24 lb4 ckp lb2 vdd pmos_rvt l=20n nfin=1 $ min pass gate, output hidden by the mux
nn25 lb5 lb4 vss vss nmos_rvt l=20n nfin=1 $ min, settles while a is shown
np25 lb5 lb4 vdd vdd pmos_rvt l=20n nfin=1 $ min, settles while a is shown
nn26 lb6 lb5 vss vss nmos_rvt l=20n nfin=1 $ min, settles while a is shown
np26 lb6 lb5 vdd vdd pmos_rvt l=20n nfin=1 $ min, settles while a is shown
nn27 lb4 ckp lb6 vss nmos_rvt l=20n nfin=1 $ min keeper gate
np27 lb4 ckn lb6 vdd pmos_rvt l=20n nfin=1 $ min keeper gate

* output mux, a while ck low, b while high
nn30 x ckn la2 vss nmos_rvt l=20n nfin=2 $ charges the 8-fin output gate
np30 x ckp la2 vdd pmos_rvt l=20n nfin=2 $ charges the 8-fin output gate
nn31 x ckp lb6 vss nmos_rvt l=20n nfin=2 $ charges the 8-fin output gate
np31 x ckn lb6 vdd pmos_rvt l=20n nfin=2 $ charges the 8-fin output gate

nn33 y ckn la3 vss nmos_rvt l=20n nfin=2 $ same as the true side
np33 y ckp la3 vdd pmos_rvt l=20n nfin=2 $ same as the true side
nn34 y ckp lb5 vss nmos_rvt l=20n nfin=2 $ same as the true side
np34 y ckn lb5 vdd pmos_rvt l=20n nfin=2 $ same as the true side

* output buffers, two stages each
* out follows y and outb follows x, so that two inverters keep the polarity. the first stage keeps
* the 8-fin load on x and y, and the second drives both multiplexers.
nn32 u y vss vss nmos_rvt l=20n nfin=4 $ fanout 8 into the output stage
np32 u y vdd vdd pmos_rvt l=20n nfin=4 $ as nn32
nn36 out u vss vss nmos_rvt l=20n nfin=16 $ fanout 8 into 128 fins of mux4cml data gate, and holds the output against their kicks
np36 out u vdd vdd pmos_rvt l=20n nfin=16 $ as nn36
nn35 v x vss vss nmos_rvt l=20n nfin=4 $ as nn32
np35 v x vdd vdd pmos_rvt l=20n nfin=4 $ as nn32
nn37 outb v vss vss nmos_rvt l=20n nfin=16 $ as nn36
np37 outb v vdd vdd pmos_rvt l=20n nfin=16 $ as nn36

* wiring
ck1 k1 vss {cwire}
ck2 k2 vss {cwire}
ck3 k3 vss {cwire}
cckn ckn vss {cwire}
cckp ckp vss {cwire}
cla1 la1 vss {cwire}
cla2 la2 vss {cwire}
cla3 la3 vss {cwire}
clb1 lb1 vss {cwire}
clb2 lb2 vss {cwire}
clb3 lb3 vss {cwire}
clb4 lb4 vss {cwire}
clb5 lb5 vss {cwire}
clb6 lb6 vss {cwire}
cx x vss {cwire}
cy y vss {cwire}
cu u vss {cwire}
cv v vss {cwire}

.ends mux2latch
