* driver data lines, written by python3 -m navduo.model.stimulus; do not edit
vmd0 md0_src 0 pwl(0.000000e+00 0 6.562500e-10 0 6.862500e-10 {vdd} 9.062500e-10 {vdd} 9.362500e-10 0 1.406250e-09 0 1.436250e-09 {vdd} 1.656250e-09 {vdd} 1.686250e-09 0 1.906250e-09 0 1.936250e-09 {vdd} 2.406250e-09 {vdd} 2.436250e-09 0 2.656250e-09 0 2.686250e-09 {vdd} 3.406250e-09 {vdd} 3.436250e-09 0 3.656250e-09 0 3.686250e-09 {vdd} 4.156250e-09 {vdd} 4.186250e-09 0 4.406250e-09 0 4.436250e-09 {vdd})
rmd0 md0_src md0 200
cmd0 md0 0 1e-15
vmd0b md0b_src 0 pwl(0.000000e+00 {vdd} 6.562500e-10 {vdd} 6.862500e-10 0 9.062500e-10 0 9.362500e-10 {vdd} 1.406250e-09 {vdd} 1.436250e-09 0 1.656250e-09 0 1.686250e-09 {vdd} 1.906250e-09 {vdd} 1.936250e-09 0 2.406250e-09 0 2.436250e-09 {vdd} 2.656250e-09 {vdd} 2.686250e-09 0 3.406250e-09 0 3.436250e-09 {vdd} 3.656250e-09 {vdd} 3.686250e-09 0 4.156250e-09 0 4.186250e-09 {vdd} 4.406250e-09 {vdd} 4.436250e-09 0)
rmd0b md0b_src md0b 200
cmd0b md0b 0 1e-15
vmd1 md1_src 0 pwl(0.000000e+00 0 7.187500e-10 0 7.487500e-10 {vdd} 9.687500e-10 {vdd} 9.987500e-10 0 1.218750e-09 0 1.248750e-09 {vdd} 1.468750e-09 {vdd} 1.498750e-09 0 1.718750e-09 0 1.748750e-09 {vdd} 2.468750e-09 {vdd} 2.498750e-09 0 2.968750e-09 0 2.998750e-09 {vdd} 3.968750e-09 {vdd} 3.998750e-09 0 4.218750e-09 0 4.248750e-09 {vdd})
rmd1 md1_src md1 200
cmd1 md1 0 1e-15
vmd1b md1b_src 0 pwl(0.000000e+00 {vdd} 7.187500e-10 {vdd} 7.487500e-10 0 9.687500e-10 0 9.987500e-10 {vdd} 1.218750e-09 {vdd} 1.248750e-09 0 1.468750e-09 0 1.498750e-09 {vdd} 1.718750e-09 {vdd} 1.748750e-09 0 2.468750e-09 0 2.498750e-09 {vdd} 2.968750e-09 {vdd} 2.998750e-09 0 3.968750e-09 0 3.998750e-09 {vdd} 4.218750e-09 {vdd} 4.248750e-09 0)
rmd1b md1b_src md1b 200
cmd1b md1b 0 1e-15
vmd2 md2_src 0 pwl(0.000000e+00 0 7.812500e-10 0 8.112500e-10 {vdd} 1.281250e-09 {vdd} 1.311250e-09 0 2.781250e-09 0 2.811250e-09 {vdd} 3.031250e-09 {vdd} 3.061250e-09 0 3.281250e-09 0 3.311250e-09 {vdd} 3.531250e-09 {vdd} 3.561250e-09 0 3.781250e-09 0 3.811250e-09 {vdd} 4.281250e-09 {vdd} 4.311250e-09 0)
rmd2 md2_src md2 200
cmd2 md2 0 1e-15
vmd2b md2b_src 0 pwl(0.000000e+00 {vdd} 7.812500e-10 {vdd} 8.112500e-10 0 1.281250e-09 0 1.311250e-09 {vdd} 2.781250e-09 {vdd} 2.811250e-09 0 3.031250e-09 0 3.061250e-09 {vdd} 3.281250e-09 {vdd} 3.311250e-09 0 3.531250e-09 0 3.561250e-09 {vdd} 3.781250e-09 {vdd} 3.811250e-09 0 4.281250e-09 0 4.311250e-09 {vdd})
rmd2b md2b_src md2b 200
cmd2b md2b 0 1e-15
vmd3 md3_src 0 pwl(0.000000e+00 0 1.343750e-09 0 1.373750e-09 {vdd} 1.593750e-09 {vdd} 1.623750e-09 0 2.093750e-09 0 2.123750e-09 {vdd} 2.843750e-09 {vdd} 2.873750e-09 0 3.593750e-09 0 3.623750e-09 {vdd} 3.843750e-09 {vdd} 3.873750e-09 0 4.343750e-09 0 4.373750e-09 {vdd} 4.593750e-09 {vdd} 4.623750e-09 0)
rmd3 md3_src md3 200
cmd3 md3 0 1e-15
vmd3b md3b_src 0 pwl(0.000000e+00 {vdd} 1.343750e-09 {vdd} 1.373750e-09 0 1.593750e-09 0 1.623750e-09 {vdd} 2.093750e-09 {vdd} 2.123750e-09 0 2.843750e-09 0 2.873750e-09 {vdd} 3.593750e-09 {vdd} 3.623750e-09 0 3.843750e-09 0 3.873750e-09 {vdd} 4.343750e-09 {vdd} 4.373750e-09 0 4.593750e-09 0 4.623750e-09 {vdd})
rmd3b md3b_src md3b 200
cmd3b md3b 0 1e-15
vpd0 pd0_src 0 pwl(0.000000e+00 0 7.187500e-10 0 7.487500e-10 {vdd} 1.468750e-09 {vdd} 1.498750e-09 0 1.718750e-09 0 1.748750e-09 {vdd} 2.218750e-09 {vdd} 2.248750e-09 0 3.468750e-09 0 3.498750e-09 {vdd} 4.468750e-09 {vdd} 4.498750e-09 0)
rpd0 pd0_src pd0 200
cpd0 pd0 0 1e-15
vpd0b pd0b_src 0 pwl(0.000000e+00 {vdd} 7.187500e-10 {vdd} 7.487500e-10 0 1.468750e-09 0 1.498750e-09 {vdd} 1.718750e-09 {vdd} 1.748750e-09 0 2.218750e-09 0 2.248750e-09 {vdd} 3.468750e-09 {vdd} 3.498750e-09 0 4.468750e-09 0 4.498750e-09 {vdd})
rpd0b pd0b_src pd0b 200
cpd0b pd0b 0 1e-15
vpd1 pd1_src 0 pwl(0.000000e+00 0 2.031250e-09 0 2.061250e-09 {vdd} 3.031250e-09 {vdd} 3.061250e-09 0 3.281250e-09 0 3.311250e-09 {vdd} 3.781250e-09 {vdd} 3.811250e-09 0 4.281250e-09 0 4.311250e-09 {vdd} 4.531250e-09 {vdd} 4.561250e-09 0)
rpd1 pd1_src pd1 200
cpd1 pd1 0 1e-15
vpd1b pd1b_src 0 pwl(0.000000e+00 {vdd} 2.031250e-09 {vdd} 2.061250e-09 0 3.031250e-09 0 3.061250e-09 {vdd} 3.281250e-09 {vdd} 3.311250e-09 0 3.781250e-09 0 3.811250e-09 {vdd} 4.281250e-09 {vdd} 4.311250e-09 0 4.531250e-09 0 4.561250e-09 {vdd})
rpd1b pd1b_src pd1b 200
cpd1b pd1b 0 1e-15
vpd2 pd2_src 0 pwl(0.000000e+00 0 8.437500e-10 0 8.737500e-10 {vdd} 1.343750e-09 {vdd} 1.373750e-09 0 2.093750e-09 0 2.123750e-09 {vdd} 2.593750e-09 {vdd} 2.623750e-09 0 3.093750e-09 0 3.123750e-09 {vdd} 3.343750e-09 {vdd} 3.373750e-09 0 3.593750e-09 0 3.623750e-09 {vdd} 3.843750e-09 {vdd} 3.873750e-09 0 4.093750e-09 0 4.123750e-09 {vdd} 4.343750e-09 {vdd} 4.373750e-09 0)
rpd2 pd2_src pd2 200
cpd2 pd2 0 1e-15
vpd2b pd2b_src 0 pwl(0.000000e+00 {vdd} 8.437500e-10 {vdd} 8.737500e-10 0 1.343750e-09 0 1.373750e-09 {vdd} 2.093750e-09 {vdd} 2.123750e-09 0 2.593750e-09 0 2.623750e-09 {vdd} 3.093750e-09 {vdd} 3.123750e-09 0 3.343750e-09 0 3.373750e-09 {vdd} 3.593750e-09 {vdd} 3.623750e-09 0 3.843750e-09 0 3.873750e-09 {vdd} 4.093750e-09 {vdd} 4.123750e-09 0 4.343750e-09 0 4.373750e-09 {vdd})
rpd2b pd2b_src pd2b 200
cpd2b pd2b 0 1e-15
vpd3 pd3_src 0 pwl(0.000000e+00 0 6.562500e-10 0 6.862500e-10 {vdd} 1.156250e-09 {vdd} 1.186250e-09 0 1.406250e-09 0 1.436250e-09 {vdd} 2.406250e-09 {vdd} 2.436250e-09 0 2.656250e-09 0 2.686250e-09 {vdd} 2.906250e-09 {vdd} 2.936250e-09 0 3.156250e-09 0 3.186250e-09 {vdd} 3.906250e-09 {vdd} 3.936250e-09 0 4.156250e-09 0 4.186250e-09 {vdd} 4.406250e-09 {vdd} 4.436250e-09 0)
rpd3 pd3_src pd3 200
cpd3 pd3 0 1e-15
vpd3b pd3b_src 0 pwl(0.000000e+00 {vdd} 6.562500e-10 {vdd} 6.862500e-10 0 1.156250e-09 0 1.186250e-09 {vdd} 1.406250e-09 {vdd} 1.436250e-09 0 2.406250e-09 0 2.436250e-09 {vdd} 2.656250e-09 {vdd} 2.686250e-09 0 2.906250e-09 0 2.936250e-09 {vdd} 3.156250e-09 {vdd} 3.186250e-09 0 3.906250e-09 0 3.936250e-09 {vdd} 4.156250e-09 {vdd} 4.186250e-09 0 4.406250e-09 0 4.436250e-09 {vdd})
rpd3b pd3b_src pd3b 200
cpd3b pd3b 0 1e-15
