* cells for the slicer bench's netlist rewrite
.subckt hybrid pad rep h0 vdd vss
ra rep vdd {341*rscale}                         $ code 31, all segments off
na0 a0 h0 vdd vdd pmos_lvt l=20n nfin=4         $ 1.8k on
ra0 rep a0 {5.81k*rscale}
.ends hybrid

.subckt lpf inp inn vb outp outn vdd vss
ntail1 t1 vb vss vss nmos_lvt l=20n nfin=14    $ tail
n1a outn inp t1 vss nmos_slvt l=20n nfin=22    $ pair
n1b outp inn t1 vss nmos_slvt l=20n nfin=22
c1a outp vss {152f*cscale}
.ends lpf

.subckt slicer inp inn clk out vdd vss
+ dv_ninp=0 dv_ninn=0 dv_nout=0
ninp intp inp tail vss nmos_lvt l=20n nfin=16 delvtrand={dv_ninp}  $ pair
ninn intn inn tail vss nmos_lvt l=20n nfin=16 delvtrand={dv_ninn}  $ matches ninp
nout out intp vdd vdd pmos_lvt l=20n nfin=1
+ delvtrand={dv_nout}
cbasep intp vss {6.3f*cscale}
.ends slicer

.subckt bias vref en_bc vb_bc vb_spare vdd vss
nref top vref vdd vdd pmos_slvt l=20n nfin=4   $ reference
.ends bias
