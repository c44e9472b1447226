.subckt hybrid pad rep h4 h3 h2 h1 h0 vdd vref outp outn vss

* quiet copy of vdd for the replica load
rrep vdd vdd_rep {100*rscale}   $ lets a small crep set the corner, and the ac coupling blocks its 50 mv drop at 0.5 ma
crep vdd_rep vss {80p*cscale}   $ 20 mhz corner with rrep, below the 50 mhz edge of the hybrid's band

* replica pad
cpad rep vss {37.5f*cscale}  $ a quarter of the 150 ff pad

* replica load to vdd, 204 ohm at code 16, a switched segment is on while its bit is low
ra rep vdd {341*rscale}                         $ code 31, all segments off
ra0 rep a0 {5.81k*rscale}                       $ 7.61k with the switch, one lsb of conductance
na0 a0 h0 vdd vdd pmos_lvt l=20n nfin=4         $ 1.8k on, a quarter of the segment
ra1 rep a1 {2.90k*rscale}                       $ twice segment 0
na1 a1 h1 vdd vdd pmos_lvt l=20n nfin=8         $ twice na0
ra2 rep a2 {1.45k*rscale}                       $ twice segment 1
na2 a2 h2 vdd vdd pmos_lvt l=20n nfin=16        $ twice na1
ra3 rep a3 {726*rscale}                         $ twice segment 2
na3 a3 h3 vdd vdd pmos_lvt l=20n nfin=32        $ twice na2
ra4 rep a4 {364*rscale}                         $ twice segment 3
na4 a4 h4 vdd vdd pmos_lvt l=20n nfin=64        $ twice na3

* replica load to vdd_rep, a copy of the half above
rb rep vdd_rep {341*rscale}                     $ same as ra
rb0 rep b0 {5.81k*rscale}                       $ same as ra0
nb0 b0 h0 vdd_rep vdd pmos_lvt l=20n nfin=4     $ same as na0
rb1 rep b1 {2.90k*rscale}                       $ same as ra1
nb1 b1 h1 vdd_rep vdd pmos_lvt l=20n nfin=8     $ same as na1
rb2 rep b2 {1.45k*rscale}                       $ same as ra2
nb2 b2 h2 vdd_rep vdd pmos_lvt l=20n nfin=16    $ same as na2
rb3 rep b3 {726*rscale}                         $ same as ra3
nb3 b3 h3 vdd_rep vdd pmos_lvt l=20n nfin=32    $ same as na3
rb4 rep b4 {364*rscale}                         $ same as ra4
nb4 b4 h4 vdd_rep vdd pmos_lvt l=20n nfin=64    $ same as na4

* pad path
rsp pad sp {5.02k*rscale}   $ with csp, fitted with the replica path and the lpf input
csp pad sp {84.7f*cscale}   $ with rsp, 375 mhz zero
cacp sp outp {1p*cscale}    $ ac coupling, 2.4 mhz corner with the bias divider
rtp vdd outp {84k*rscale}   $ 0.5 v bias for the lpf input pair, 60k thevenin
rbp outp vss {210k*rscale}  $ with rtp

* replica path, lead network fitted against the pad path on ac runs at the three corners
rs1 rep s1 {194*rscale}     $ sets the in-band ratio to the pad path
rs2 s1 s2 {14k*rscale}      $ with cs2, 26 mhz zero that cancels the lag of the vdd_rep filter in the replica load
cs2 s1 s2 {440f*cscale}     $ with rs2
cacn s2 outn {1p*cscale}    $ same as cacp
rtn vdd outn {84k*rscale}   $ same as rtp
rbn outn vss {210k*rscale}  $ same as rbp

* wiring
cw1 vdd_rep vss {cwire}
cw2 a0 vss {cwire}
cw3 a1 vss {cwire}
cw4 a2 vss {cwire}
cw5 a3 vss {cwire}
cw6 a4 vss {cwire}
cw7 b0 vss {cwire}
cw8 b1 vss {cwire}
cw9 b2 vss {cwire}
cw10 b3 vss {cwire}
cw11 b4 vss {cwire}
cw12 sp vss {cwire}
cw13 s1 vss {cwire}
cw14 s2 vss {cwire}
.ends hybrid
