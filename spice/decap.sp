.subckt decap top bot c=300p
rdamp top mid {(660p/c)*rscale}   $ 2.2 ohm at 300 pf, near the reactance at the 250 mhz package resonance; the best worst case over corners
cdecap mid bot {c*cscale}   $ set by the instance, 300 pf on vdd_drv and 50 pf on vdd_dig
cwmid mid bot {cwire}
.ends decap
