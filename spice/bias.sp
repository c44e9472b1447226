.subckt bias vref en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc
+ vb_mux vb_ckbuf vdd vss

* swing reference, vdd less 0.2 v times vref / 0.35 v
rswing vdd swing {40k*rscale}   $ 0.2 v at 5 ua
nswpass swsense swgate swing vdd pmos_slvt l=20n nfin=24   $ weak inversion puts its gate at the load diode voltage, so the ota works balanced
rswsense swsense vss {70k*rscale}   $ 5 ua at vref
nswa swdiode swsense swtail vss nmos_slvt l=20n nfin=2   $ about 1.5 ua each side
nswb swgate vref swtail vss nmos_slvt l=20n nfin=2   $ matches nswa
nswla swdiode swdiode vdd vdd pmos_rvt l=20n nfin=1   $ rvt drops as much as the swing and the pass device together
nswlb swgate swdiode vdd vdd pmos_rvt l=20n nfin=1   $ matches nswla
rswtail swtail vss {60k*rscale}   $ about 3 ua for the ota
cswgate swgate vdd {200f*cscale}   $ dominant pole of the swing loop

* bias for the loop amplifiers
nbiasp nbias gmp vdd vdd pmos_rvt l=20n nfin=32   $ about 1.7 ua from the constant-gm reference below
nbiasn nbias nbias vss vss nmos_lvt l=20n nfin=1   $ diode for the amplifier tails

* replica loops
* each replica copies a tail stack at 1/n with its pair drain at the block's low output
* level. the loop holds the load tap at swing, and every line copies the master diode.

* mux4cml and fwdclk buffer stack, 1/64 of a mux4cml and 1/48 of the buffer
rcmla vdd tapcml {17.07k*rscale}   $ 0.2 v at 11.7 ua
rcmlb tapcml drcml {13.65k*rscale}   $ 0.16 v more, so the drain sits 0.36 v below vdd as the mux output does
nrcmlpair drcml vdd srcml vss nmos_slvt l=20n nfin=1   $ one fin of the 64-fin data pair
nrcmlsw srcml vdd tlcml vss nmos_slvt l=20n nfin=1   $ one fin of the 64-fin pulse switch, on
nrcmltail tlcml vbcml vss vss nmos_slvt l=20n nfin=4   $ four fins of the 256-fin tail
ncmla dacml tapcml otcml vss nmos_slvt l=20n nfin=2   $ first stage, about 1 ua each side
ncmlb ocml swing otcml vss nmos_slvt l=20n nfin=2   $ matches ncmla
ncmlla dacml dacml vdd vdd pmos_slvt l=20n nfin=1   $ same density as ncmlo, so the first stage works balanced
ncmllb ocml dacml vdd vdd pmos_slvt l=20n nfin=1   $ matches ncmlla
ncmlt otcml nbias vss vss nmos_lvt l=20n nfin=1   $ copies the bias diode, so the first stage is slow against the second
ncmlo gcml ocml vdd vdd pmos_slvt l=20n nfin=8   $ second stage at the load density, its gain covers the swing of gcml over corners
ncmls gcml nbias vss vss nmos_lvt l=20n nfin=4   $ four times the first stage, which puts its miller zero above the loop bandwidth
rcmlz ocml zcml {10k*rscale}   $ about twice 1/gm of the second stage, moves its zero into the left half plane
ccmlm zcml gcml {200f*cscale}   $ miller, dominant pole of the loop
nmcml vbcml gcml vdd vdd pmos_slvt l=20n nfin=8   $ master, a copy of every line pmos; 8 fins stay saturated up to a 0.46 v line
ndcml vbcml vbcml vss vss nmos_slvt l=20n nfin=2   $ master diode, a copy of every line diode; about 6 ua at tt from the low line voltage

* predrv stack, 1/160 of a pre-driver
rprea vdd tappre {16k*rscale}   $ 0.2 v at 12.5 ua
rpreb tappre drpre {12.8k*rscale}   $ 0.16 v more, the pre-driver's low output level
nrprepair drpre vdd tlpre vss nmos_lvt l=20n nfin=1   $ one fin of the 160-fin pair
nrpretail tlpre vbpre vss vss nmos_slvt l=20n nfin=2   $ two fins of the 320-fin tail
nprea dapre tappre otpre vss nmos_slvt l=20n nfin=2   $ first stage, about 1 ua each side
npreb opre swing otpre vss nmos_slvt l=20n nfin=2   $ matches nprea
nprela dapre dapre vdd vdd pmos_slvt l=20n nfin=1   $ same density as npreo, so the first stage works balanced
nprelb opre dapre vdd vdd pmos_slvt l=20n nfin=1   $ matches nprela
npret otpre nbias vss vss nmos_lvt l=20n nfin=1   $ copies the bias diode, so the first stage is slow against the second
npreo gpre opre vdd vdd pmos_slvt l=20n nfin=8   $ second stage at the load density, its gain covers the swing of gpre over corners
npres gpre nbias vss vss nmos_lvt l=20n nfin=4   $ four times the first stage, which puts its miller zero above the loop bandwidth
rprez opre zpre {10k*rscale}   $ about twice 1/gm of the second stage, moves its zero into the left half plane
cprem zpre gpre {200f*cscale}   $ miller, dominant pole of the loop
nmpre vbpre gpre vdd vdd pmos_slvt l=20n nfin=8   $ master, a copy of every line pmos; 8 fins stay saturated up to a 0.46 v line
ndpre vbpre vbpre vss vss nmos_slvt l=20n nfin=1   $ master diode, a copy of every line diode; about 6 ua at tt

* drvcell stack, 1/12 of a size-1 cell
rdrva vdd drdrv {19.2k*rscale}   $ 0.2 v at 10.4 ua, as 16 cells put on 25 ohm
nrdrvpair drdrv vdd sdrv vss nmos_lvt l=20n nfin=1   $ one fin of the 12-fin pair per size
nrdrvsw sdrv vdd tldrv vss nmos_slvt l=20n nfin=2   $ two fins of the 24-fin enable per size, on
nrdrvtail tldrv vbdrv vss vss nmos_slvt l=20n nfin=1   $ one fin of the 12-fin tail per size
ndrva dadrv drdrv otdrv vss nmos_slvt l=20n nfin=2   $ first stage, about 1 ua each side
ndrvb odrv swing otdrv vss nmos_slvt l=20n nfin=2   $ matches ndrva
ndrvla dadrv dadrv vdd vdd pmos_slvt l=20n nfin=1   $ same density as ndrvo, so the first stage works balanced
ndrvlb odrv dadrv vdd vdd pmos_slvt l=20n nfin=1   $ matches ndrvla
ndrvt otdrv nbias vss vss nmos_lvt l=20n nfin=1   $ copies the bias diode, so the first stage is slow against the second
ndrvo gdrv odrv vdd vdd pmos_slvt l=20n nfin=8   $ second stage at the load density, its gain covers the swing of gdrv over corners
ndrvs gdrv nbias vss vss nmos_lvt l=20n nfin=4   $ four times the first stage, which puts its miller zero above the loop bandwidth
rdrvz odrv zdrv {10k*rscale}   $ about twice 1/gm of the second stage, moves its zero into the left half plane
cdrvm zdrv gdrv {200f*cscale}   $ miller, dominant pole of the loop
nmdrv vbdrv gdrv vdd vdd pmos_slvt l=20n nfin=8   $ master, a copy of every line pmos; 8 fins stay saturated up to a 0.46 v line
nddrv vbdrv vbdrv vss vss nmos_lvt l=20n nfin=1   $ master diode, a copy of every line diode; about 5 ua at tt

* enables
nienfc0p enb_fc0 en_fc0 vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienfc0n enb_fc0 en_fc0 vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienfc1p enb_fc1 en_fc1 vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienfc1n enb_fc1 en_fc1 vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienfc2p enb_fc2 en_fc2 vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienfc2n enb_fc2 en_fc2 vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienfc3p enb_fc3 en_fc3 vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienfc3n enb_fc3 en_fc3 vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienckp enb_ck en_ck vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienckn enb_ck en_ck vss vss nmos_rvt l=20n nfin=1   $ static, minimum
nienbcp enb_bc en_bc vdd vdd pmos_rvt l=20n nfin=1   $ static, minimum
nienbcn enb_bc en_bc vss vss nmos_rvt l=20n nfin=1   $ static, minimum

* forward lines, gate switched so the pmos keeps its whole headroom
ntnfc0 gfc0 en_fc0 gdrv vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpfc0 gfc0 enb_fc0 gdrv vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupfc0 gfc0 en_fc0 vdd vdd pmos_lvt l=20n nfin=1   $ holds the pmos off, minimum
nmfc0 vb_fc0 gfc0 vdd vdd pmos_slvt l=20n nfin=8   $ same as nmdrv
ndfc0 vb_fc0 vb_fc0 vss vss nmos_lvt l=20n nfin=1   $ same as nddrv
nofffc0 vb_fc0 enb_fc0 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc0 vb_fc0 vss {100f*cscale}   $ holds the tail gate kicks to a few mv and wakes the line in about 10 ns

ntnfc1 gfc1 en_fc1 gdrv vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpfc1 gfc1 enb_fc1 gdrv vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupfc1 gfc1 en_fc1 vdd vdd pmos_lvt l=20n nfin=1   $ holds the pmos off, minimum
nmfc1 vb_fc1 gfc1 vdd vdd pmos_slvt l=20n nfin=8   $ same as nmdrv
ndfc1 vb_fc1 vb_fc1 vss vss nmos_lvt l=20n nfin=1   $ same as nddrv
nofffc1 vb_fc1 enb_fc1 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc1 vb_fc1 vss {100f*cscale}   $ holds the tail gate kicks to a few mv and wakes the line in about 10 ns

ntnfc2 gfc2 en_fc2 gdrv vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpfc2 gfc2 enb_fc2 gdrv vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupfc2 gfc2 en_fc2 vdd vdd pmos_lvt l=20n nfin=1   $ holds the pmos off, minimum
nmfc2 vb_fc2 gfc2 vdd vdd pmos_slvt l=20n nfin=8   $ same as nmdrv
ndfc2 vb_fc2 vb_fc2 vss vss nmos_lvt l=20n nfin=1   $ same as nddrv
nofffc2 vb_fc2 enb_fc2 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc2 vb_fc2 vss {100f*cscale}   $ holds the tail gate kicks to a few mv and wakes the line in about 10 ns

ntnfc3 gfc3 en_fc3 gdrv vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpfc3 gfc3 enb_fc3 gdrv vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupfc3 gfc3 en_fc3 vdd vdd pmos_lvt l=20n nfin=1   $ holds the pmos off, minimum
nmfc3 vb_fc3 gfc3 vdd vdd pmos_slvt l=20n nfin=8   $ same as nmdrv
ndfc3 vb_fc3 vb_fc3 vss vss nmos_lvt l=20n nfin=1   $ same as nddrv
nofffc3 vb_fc3 enb_fc3 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdfc3 vb_fc3 vss {100f*cscale}   $ holds the tail gate kicks to a few mv and wakes the line in about 10 ns

ntnck gck en_ck gdrv vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpck gck enb_ck gdrv vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupck gck en_ck vdd vdd pmos_lvt l=20n nfin=1   $ holds the pmos off, minimum
nmck vb_ck gck vdd vdd pmos_slvt l=20n nfin=8   $ same as nmdrv
ndck vb_ck vb_ck vss vss nmos_lvt l=20n nfin=1   $ same as nddrv
noffck vb_ck enb_ck vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdck vb_ck vss {100f*cscale}   $ holds the tail gate kicks to a few mv and wakes the line in about 10 ns

ntnpre gplpre en_fc0 gpre vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntppre gplpre enb_fc0 gpre vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nuppre gplpre en_fc0 vdd vdd pmos_lvt l=20n nfin=1   $ holds the pmos off, minimum
nmlpre vb_pre gplpre vdd vdd pmos_slvt l=20n nfin=8   $ same as nmpre
ndlpre vb_pre vb_pre vss vss nmos_slvt l=20n nfin=1   $ same as ndpre
noffpre vb_pre enb_fc0 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdpre vb_pre vss {100f*cscale}   $ holds the tail gate kicks to a few mv and wakes the line in about 10 ns

ntnmux gmux en_fc0 gcml vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpmux gmux enb_fc0 gcml vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupmux gmux en_fc0 vdd vdd pmos_lvt l=20n nfin=1   $ holds the pmos off, minimum
nmmux vb_mux gmux vdd vdd pmos_slvt l=20n nfin=8   $ same as nmcml
ndmux vb_mux vb_mux vss vss nmos_slvt l=20n nfin=2   $ same as ndcml
noffmux vb_mux enb_fc0 vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdmux vb_mux vss {100f*cscale}   $ holds the tail gate kicks to a few mv and wakes the line in about 10 ns

ntnckbuf gckbuf en_ck gcml vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpckbuf gckbuf enb_ck gcml vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupckbuf gckbuf en_ck vdd vdd pmos_lvt l=20n nfin=1   $ holds the pmos off, minimum
nmckbuf vb_ckbuf gckbuf vdd vdd pmos_slvt l=20n nfin=8   $ same as nmcml
ndckbuf vb_ckbuf vb_ckbuf vss vss nmos_slvt l=20n nfin=2   $ same as ndcml
noffckbuf vb_ckbuf enb_ck vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdckbuf vb_ckbuf vss {100f*cscale}   $ holds the tail gate kicks to a few mv and wakes the line in about 10 ns

* constant-gm reference, for the back-channel line and the loop amplifiers
* the current through rgm is about n vt ln 8 / rgm, so it rises with temperature and falls with the
* resistors. a copy of vref / r instead raised the filter current 20 % at ff and put its f0 over the limit.
* the pair and both pmos mirrors run in weak inversion on many fins to keep their threshold offsets
* off the line. the mirrors are rvt, which at this current sits less deep in weak inversion than lvt,
* so the drain voltages move the mirror ratios less from corner to corner.
ngma gma gma vss vss nmos_slvt l=20n nfin=128
ngmb gmp gma gms vss nmos_slvt l=20n nfin=1024   $ eight times ngma
rgm gms vss {27.3k*rscale}   $ about 2.7 ua, an eighth of the line
ngmpa gma gmp vdd vdd pmos_rvt l=20n nfin=64   $ about 1.5 times ngmpb's current, from its larger drain voltage
ngmpb gmp gmp vdd vdd pmos_rvt l=20n nfin=64

* start-up
* ngmsuoff copies ngma at about eight times the pull-up current, so gmsu sits a few mv above vss
* in every mismatch seed and the rvt start-up device sees a negative gate voltage once the loop runs
rgmsu vdd gmsu {1.5meg*rscale}   $ about 0.5 ua
ngmsuoff gmsu gma vss vss nmos_slvt l=20n nfin=128
ngmsu gmp gmsu gma vss nmos_rvt l=20n nfin=1

* back-channel line
ntnbc gbc en_bc gmp vss nmos_lvt l=20n nfin=1   $ static pass, minimum
ntpbc gbc enb_bc gmp vdd pmos_lvt l=20n nfin=1   $ static pass, minimum
nupbc gbc en_bc vdd vdd pmos_lvt l=20n nfin=1   $ holds the mirror off, minimum
nmbc vb_bc gbc vdd vdd pmos_rvt l=20n nfin=512   $ eight times ngmpb
ndbc vb_bc vb_bc vss vss nmos_lvt l=20n nfin=4   $ line reference at 6.25 ua per fin, so the filter tails run at low density with about 0.2 v
noffbc vb_bc enb_bc vss vss nmos_rvt l=20n nfin=1   $ pulls the line to vss when off
cdbc vb_bc vss {200f*cscale}   $ tail gate kicks under 1 mv, wake under 10 ns

cwnbias nbias vss {cwire}
cwswing swing vss {cwire}
cwswsense swsense vss {cwire}
cwswgate swgate vss {cwire}
cwswdiode swdiode vss {cwire}
cwswtail swtail vss {cwire}
cwtapcml tapcml vss {cwire}
cwdrcml drcml vss {cwire}
cwsrcml srcml vss {cwire}
cwtlcml tlcml vss {cwire}
cwvbcml vbcml vss {cwire}
cwdacml dacml vss {cwire}
cwocml ocml vss {cwire}
cwotcml otcml vss {cwire}
cwgcml gcml vss {cwire}
cwzcml zcml vss {cwire}
cwtappre tappre vss {cwire}
cwdrpre drpre vss {cwire}
cwtlpre tlpre vss {cwire}
cwvbpre vbpre vss {cwire}
cwdapre dapre vss {cwire}
cwopre opre vss {cwire}
cwotpre otpre vss {cwire}
cwgpre gpre vss {cwire}
cwzpre zpre vss {cwire}
cwdrdrv drdrv vss {cwire}
cwsdrv sdrv vss {cwire}
cwtldrv tldrv vss {cwire}
cwvbdrv vbdrv vss {cwire}
cwdadrv dadrv vss {cwire}
cwodrv odrv vss {cwire}
cwotdrv otdrv vss {cwire}
cwgdrv gdrv vss {cwire}
cwzdrv zdrv vss {cwire}
cwenbfc0 enb_fc0 vss {cwire}
cwenbfc1 enb_fc1 vss {cwire}
cwenbfc2 enb_fc2 vss {cwire}
cwenbfc3 enb_fc3 vss {cwire}
cwenbck enb_ck vss {cwire}
cwenbbc enb_bc vss {cwire}
cwgfc0 gfc0 vss {cwire}
cwgfc1 gfc1 vss {cwire}
cwgfc2 gfc2 vss {cwire}
cwgfc3 gfc3 vss {cwire}
cwgck gck vss {cwire}
cwgplpre gplpre vss {cwire}
cwgmux gmux vss {cwire}
cwgckbuf gckbuf vss {cwire}
cwgbc gbc vss {cwire}
cwgma gma vss {cwire}
cwgms gms vss {cwire}
cwgmp gmp vss {cwire}
cwgmsu gmsu vss {cwire}
.ends bias
