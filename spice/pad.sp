.subckt pad p vdd vss
nesdn p vss vss vss nmos_rvt l=20n nfin=48   $ gate-grounded clamp to vss, rvt keeps leakage near 1 na
nesdp p vdd vdd vdd pmos_rvt l=20n nfin=48   $ gate-tied clamp to vdd, same size as the nmos clamp
cpad p vss {148.9f*cscale}   $ 150 ff less the 1.1 ff that both clamps add at 1 to 8 ghz
.ends pad
