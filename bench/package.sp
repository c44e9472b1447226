.subckt package vdd_drv vdd_dig vss nb1_vdd nb1_vss nb2_vdd nb2_vss
vboard board 0 {vdd}

* package, shared by three slices
rpkg_vdd board pkg_vdd 50m
lpkg_vdd pkg_vdd bump_vdd 200p
rpkg_vss 0 pkg_vss 50m
lpkg_vss pkg_vss bump_vss 200p

* on-die grid to each slice, scaled with the die's resistors
rgrid_drv bump_vdd vdd_drv {0.2*rscale}
rgrid_dig bump_vdd vdd_dig {0.2*rscale}
rgrid_vss bump_vss vss {0.2*rscale}
rgrid_nb1 bump_vdd nb1_vdd {0.2*rscale}
rgrid_nb1_vss bump_vss nb1_vss {0.2*rscale}
rgrid_nb2 bump_vdd nb2_vdd {0.2*rscale}
rgrid_nb2_vss bump_vss nb2_vss {0.2*rscale}

* neighbours carry the slice's own decoupling
xdecap_nb1_drv nb1_vdd nb1_vss decap c=324p
xdecap_nb1_dig nb1_vdd nb1_vss decap c=54p
xdecap_nb2_drv nb2_vdd nb2_vss decap c=324p
xdecap_nb2_dig nb2_vdd nb2_vss decap c=54p
.ends package
