* written by python3 bench/review/r12_ser8to4.py --write-stimulus, seed 12, 24 words
vd0 ds0 0 pwl(0.00p {1*vdd} 1330.00p {1*vdd} 1350.00p {0*vdd} 2330.00p {0*vdd} 2350.00p {1*vdd} 3330.00p {1*vdd} 3350.00p {0*vdd} 3830.00p {0*vdd} 3850.00p {1*vdd} 4330.00p {1*vdd} 4350.00p {0*vdd} 4830.00p {0*vdd} 4850.00p {1*vdd} 5330.00p {1*vdd} 5350.00p {0*vdd} 5830.00p {0*vdd} 5850.00p {1*vdd} 7330.00p {1*vdd} 7350.00p {0*vdd} 7830.00p {0*vdd} 7850.00p {1*vdd} 9330.00p {1*vdd} 9350.00p {0*vdd} 9830.00p {0*vdd} 9850.00p {1*vdd} 10330.00p {1*vdd} 10350.00p {0*vdd} 10830.00p {0*vdd} 10850.00p {1*vdd} 11330.00p {1*vdd} 11350.00p {0*vdd} 11830.00p {0*vdd} 11850.00p {1*vdd})
rd0 ds0 d0 200
vd1 ds1 0 pwl(0.00p {0*vdd} 1330.00p {0*vdd} 1350.00p {1*vdd} 1830.00p {1*vdd} 1850.00p {0*vdd} 2830.00p {0*vdd} 2850.00p {1*vdd} 3330.00p {1*vdd} 3350.00p {0*vdd} 4330.00p {0*vdd} 4350.00p {1*vdd} 4830.00p {1*vdd} 4850.00p {0*vdd} 5830.00p {0*vdd} 5850.00p {1*vdd} 6830.00p {1*vdd} 6850.00p {0*vdd} 7330.00p {0*vdd} 7350.00p {1*vdd} 10330.00p {1*vdd} 10350.00p {0*vdd} 11330.00p {0*vdd} 11350.00p {1*vdd} 11830.00p {1*vdd} 11850.00p {0*vdd})
rd1 ds1 d1 200
vd2 ds2 0 pwl(0.00p {1*vdd} 830.00p {1*vdd} 850.00p {0*vdd} 1830.00p {0*vdd} 1850.00p {1*vdd} 4830.00p {1*vdd} 4850.00p {0*vdd} 6330.00p {0*vdd} 6350.00p {1*vdd} 8330.00p {1*vdd} 8350.00p {0*vdd} 9330.00p {0*vdd} 9350.00p {1*vdd} 10330.00p {1*vdd} 10350.00p {0*vdd} 10830.00p {0*vdd} 10850.00p {1*vdd} 11330.00p {1*vdd} 11350.00p {0*vdd} 11830.00p {0*vdd} 11850.00p {1*vdd})
rd2 ds2 d2 200
vd3 ds3 0 pwl(0.00p {1*vdd} 830.00p {1*vdd} 850.00p {0*vdd} 1330.00p {0*vdd} 1350.00p {1*vdd} 1830.00p {1*vdd} 1850.00p {0*vdd} 2330.00p {0*vdd} 2350.00p {1*vdd} 3830.00p {1*vdd} 3850.00p {0*vdd} 4830.00p {0*vdd} 4850.00p {1*vdd} 5330.00p {1*vdd} 5350.00p {0*vdd} 5830.00p {0*vdd} 5850.00p {1*vdd} 8330.00p {1*vdd} 8350.00p {0*vdd} 9330.00p {0*vdd} 9350.00p {1*vdd} 9830.00p {1*vdd} 9850.00p {0*vdd} 10330.00p {0*vdd} 10350.00p {1*vdd} 11330.00p {1*vdd} 11350.00p {0*vdd} 11830.00p {0*vdd} 11850.00p {1*vdd})
rd3 ds3 d3 200
vd4 ds4 0 pwl(0.00p {0*vdd} 830.00p {0*vdd} 850.00p {1*vdd} 1830.00p {1*vdd} 1850.00p {0*vdd} 3830.00p {0*vdd} 3850.00p {1*vdd} 9330.00p {1*vdd} 9350.00p {0*vdd} 9830.00p {0*vdd} 9850.00p {1*vdd} 10830.00p {1*vdd} 10850.00p {0*vdd} 11330.00p {0*vdd} 11350.00p {1*vdd} 11830.00p {1*vdd} 11850.00p {0*vdd})
rd4 ds4 d4 200
vd5 ds5 0 pwl(0.00p {0*vdd} 830.00p {0*vdd} 850.00p {1*vdd} 1330.00p {1*vdd} 1350.00p {0*vdd} 2830.00p {0*vdd} 2850.00p {1*vdd} 4330.00p {1*vdd} 4350.00p {0*vdd} 5830.00p {0*vdd} 5850.00p {1*vdd} 7830.00p {1*vdd} 7850.00p {0*vdd} 10830.00p {0*vdd} 10850.00p {1*vdd} 11330.00p {1*vdd} 11350.00p {0*vdd})
rd5 ds5 d5 200
vd6 ds6 0 pwl(0.00p {0*vdd} 830.00p {0*vdd} 850.00p {1*vdd} 1330.00p {1*vdd} 1350.00p {0*vdd} 2330.00p {0*vdd} 2350.00p {1*vdd} 3330.00p {1*vdd} 3350.00p {0*vdd} 3830.00p {0*vdd} 3850.00p {1*vdd} 4330.00p {1*vdd} 4350.00p {0*vdd} 5330.00p {0*vdd} 5350.00p {1*vdd} 7330.00p {1*vdd} 7350.00p {0*vdd} 7830.00p {0*vdd} 7850.00p {1*vdd} 8330.00p {1*vdd} 8350.00p {0*vdd} 9330.00p {0*vdd} 9350.00p {1*vdd} 9830.00p {1*vdd} 9850.00p {0*vdd})
rd6 ds6 d6 200
vd7 ds7 0 pwl(0.00p {0*vdd} 830.00p {0*vdd} 850.00p {1*vdd} 1330.00p {1*vdd} 1350.00p {0*vdd} 1830.00p {0*vdd} 1850.00p {1*vdd} 2330.00p {1*vdd} 2350.00p {0*vdd} 2830.00p {0*vdd} 2850.00p {1*vdd} 3330.00p {1*vdd} 3350.00p {0*vdd} 3830.00p {0*vdd} 3850.00p {1*vdd} 4330.00p {1*vdd} 4350.00p {0*vdd} 4830.00p {0*vdd} 4850.00p {1*vdd} 5330.00p {1*vdd} 5350.00p {0*vdd} 5830.00p {0*vdd} 5850.00p {1*vdd} 6330.00p {1*vdd} 6350.00p {0*vdd} 6830.00p {0*vdd} 6850.00p {1*vdd} 7330.00p {1*vdd} 7350.00p {0*vdd} 7830.00p {0*vdd} 7850.00p {1*vdd} 8330.00p {1*vdd} 8350.00p {0*vdd} 8830.00p {0*vdd} 8850.00p {1*vdd} 9330.00p {1*vdd} 9350.00p {0*vdd} 9830.00p {0*vdd} 9850.00p {1*vdd} 10330.00p {1*vdd} 10350.00p {0*vdd} 10830.00p {0*vdd} 10850.00p {1*vdd} 11330.00p {1*vdd} 11350.00p {0*vdd} 11830.00p {0*vdd} 11850.00p {1*vdd})
rd7 ds7 d7 200
