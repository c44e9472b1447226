.subckt decap top bot c=324p
rbare top bare {(129.6p/c)*rscale}   $ 0.4 ohm at 324 pf, damps the bare part and cuts the ripple further than 0 ohm
cbare bare bot {0.02*c*cscale}   $ 2 % of c left nearly bare for the edges above 4 ghz
rdamp top mid {(688.5p/c)*rscale}   $ 2.125 ohm at 324 pf, the best worst-case impedance over corners with the bare part
cdecap mid bot {0.98*c*cscale}   $ the rest of c
cwbare bare bot {cwire}
cwmid mid bot {cwire}
.ends decap
