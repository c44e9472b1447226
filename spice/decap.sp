.subckt decap top bot c=300p
rdamp top mid {(650p/c)*rscale}   $ 2.2 ohm at 300 pf, the reactance at the 245 mhz package resonance; 0.25 ohm leaves a 1.6 ohm peak
cdecap mid bot {c*cscale}   $ set by the instance, 300 pf on vdd_drv and 50 pf on vdd_dig
cwmid mid bot {cwire}
.ends decap
