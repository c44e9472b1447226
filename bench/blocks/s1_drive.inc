* far-end drive of s1_long_run.sp, written by bench/review/s1_long_run.py --stimulus
vdrive2 drive 0 pwl(
+ 0.000000e+00 1 1.000000e-09 1 1.060000e-09 2 1.500000e-09 2 1.560000e-09 2 2.000000e-09 2
+ 2.060000e-09 2 2.500000e-09 2 2.560000e-09 2 3.000000e-09 2 3.060000e-09 2 3.500000e-09 2
+ 3.560000e-09 2 4.000000e-09 2 4.060000e-09 0 4.500000e-09 0 4.560000e-09 2 5.000000e-09 2
+ 5.060000e-09 2 5.500000e-09 2 5.560000e-09 2 6.000000e-09 2 6.060000e-09 2 6.500000e-09 2
+ 6.560000e-09 2 7.000000e-09 2 7.060000e-09 0 7.500000e-09 0 7.560000e-09 0 8.000000e-09 0
+ 8.060000e-09 2 8.500000e-09 2 8.560000e-09 2 9.000000e-09 2 9.060000e-09 2 9.500000e-09 2
+ 9.560000e-09 2 1.000000e-08 2 1.006000e-08 0 1.050000e-08 0 1.056000e-08 2 1.100000e-08 2
+ 1.106000e-08 0 1.150000e-08 0 1.156000e-08 2 1.200000e-08 2 1.206000e-08 2 1.250000e-08 2
+ 1.256000e-08 2 1.300000e-08 2 1.306000e-08 0 1.350000e-08 0 1.356000e-08 0 1.400000e-08 0
+ 1.406000e-08 0 1.450000e-08 0 1.456000e-08 0 1.500000e-08 0 1.506000e-08 2 1.550000e-08 2
+ 1.556000e-08 2 1.600000e-08 2 1.606000e-08 0 1.650000e-08 0 1.656000e-08 2 1.700000e-08 2
+ 1.706000e-08 2 1.750000e-08 2 1.756000e-08 2 1.800000e-08 2 1.806000e-08 0 1.850000e-08 0
+ 1.856000e-08 2 1.900000e-08 2 1.906000e-08 0 1.950000e-08 0 1.956000e-08 0 2.000000e-08 0
+ 2.006000e-08 2 2.050000e-08 2 2.056000e-08 2 2.100000e-08 2 2.106000e-08 0 2.150000e-08 0
+ 2.156000e-08 0 2.200000e-08 0 2.206000e-08 0 2.250000e-08 0 2.256000e-08 2 2.300000e-08 2
+ 2.306000e-08 0 2.350000e-08 0 2.356000e-08 2 2.400000e-08 2 2.406000e-08 0 2.450000e-08 0
+ 2.456000e-08 2 2.500000e-08 2 2.506000e-08 2 2.550000e-08 2 2.556000e-08 0 2.600000e-08 0
+ 2.606000e-08 0 2.650000e-08 0 2.656000e-08 0 2.700000e-08 0 2.706000e-08 0 2.750000e-08 0
+ 2.756000e-08 0 2.800000e-08 0 2.806000e-08 2 2.850000e-08 2 2.856000e-08 0 2.900000e-08 0
+ 2.906000e-08 2 2.950000e-08 2 2.956000e-08 2 3.000000e-08 2 3.006000e-08 2 3.050000e-08 2
+ 3.056000e-08 2 3.100000e-08 2 3.106000e-08 0 3.150000e-08 0 3.156000e-08 0 3.200000e-08 0
+ 3.206000e-08 0 3.250000e-08 0 3.256000e-08 2 3.300000e-08 2 3.306000e-08 2 3.350000e-08 2
+ 3.356000e-08 2 3.400000e-08 2 3.406000e-08 2 3.450000e-08 2 3.456000e-08 2 3.500000e-08 2
+ 3.506000e-08 2 3.550000e-08 2 3.556000e-08 2 3.600000e-08 2 3.606000e-08 2 3.650000e-08 2
+ 3.656000e-08 2 3.700000e-08 2 3.706000e-08 2 3.750000e-08 2 3.756000e-08 2 3.800000e-08 2
+ 3.806000e-08 2 3.850000e-08 2 3.856000e-08 2 3.900000e-08 2 3.906000e-08 2 3.950000e-08 2
+ 3.956000e-08 2 4.000000e-08 2 4.006000e-08 2 4.050000e-08 2 4.056000e-08 2 4.100000e-08 2
+ 4.106000e-08 2 4.150000e-08 2 4.156000e-08 2 4.200000e-08 2 4.206000e-08 2 4.250000e-08 2
+ 4.256000e-08 2 4.300000e-08 2 4.306000e-08 2 4.350000e-08 2 4.356000e-08 2 4.400000e-08 2
+ 4.406000e-08 2 4.450000e-08 2 4.456000e-08 2 4.500000e-08 2 4.506000e-08 2 4.550000e-08 2
+ 4.556000e-08 2 4.600000e-08 2 4.606000e-08 2 4.650000e-08 2 4.656000e-08 2 4.700000e-08 2
+ 4.706000e-08 2 4.750000e-08 2 4.756000e-08 2 4.800000e-08 2 4.806000e-08 2 4.850000e-08 2
+ 4.856000e-08 2 4.900000e-08 2 4.906000e-08 2 4.950000e-08 2 4.956000e-08 2 5.000000e-08 2
+ 5.006000e-08 2 5.050000e-08 2 5.056000e-08 2 5.100000e-08 2 5.106000e-08 2 5.150000e-08 2
+ 5.156000e-08 2 5.200000e-08 2 5.206000e-08 2 5.250000e-08 2 5.256000e-08 2 5.300000e-08 2
+ 5.306000e-08 2 5.350000e-08 2 5.356000e-08 2 5.400000e-08 2 5.406000e-08 2 5.450000e-08 2
+ 5.456000e-08 2 5.500000e-08 2 5.506000e-08 2 5.550000e-08 2 5.556000e-08 2 5.600000e-08 2
+ 5.606000e-08 2 5.650000e-08 2 5.656000e-08 2 5.700000e-08 2 5.706000e-08 2 5.750000e-08 2
+ 5.756000e-08 2 5.800000e-08 2 5.806000e-08 2 5.850000e-08 2 5.856000e-08 2 5.900000e-08 2
+ 5.906000e-08 2 5.950000e-08 2 5.956000e-08 2 6.000000e-08 2 6.006000e-08 2 6.050000e-08 2
+ 6.056000e-08 2 6.100000e-08 2 6.106000e-08 2 6.150000e-08 2 6.156000e-08 2 6.200000e-08 2
+ 6.206000e-08 2 6.250000e-08 2 6.256000e-08 2 6.300000e-08 2 6.306000e-08 2 6.350000e-08 2
+ 6.356000e-08 2 6.400000e-08 2 6.406000e-08 2 6.450000e-08 2 6.456000e-08 2 6.500000e-08 2
+ 6.506000e-08 2 6.550000e-08 2 6.556000e-08 2 6.600000e-08 2 6.606000e-08 2 6.650000e-08 2
+ 6.656000e-08 2 6.700000e-08 2 6.706000e-08 2 6.750000e-08 2 6.756000e-08 2 6.800000e-08 2
+ 6.806000e-08 2 6.850000e-08 2 6.856000e-08 2 6.900000e-08 2 6.906000e-08 2 6.950000e-08 2
+ 6.956000e-08 2 7.000000e-08 2 7.006000e-08 2 7.050000e-08 2 7.056000e-08 2 7.100000e-08 2
+ 7.106000e-08 2 7.150000e-08 2 7.156000e-08 2 7.200000e-08 2 7.206000e-08 2 7.250000e-08 2
+ 7.256000e-08 2 7.300000e-08 2 7.306000e-08 2 7.350000e-08 2 7.356000e-08 2 7.400000e-08 2
+ 7.406000e-08 2 7.450000e-08 2 7.456000e-08 2 7.500000e-08 2 7.506000e-08 2 7.550000e-08 2
+ 7.556000e-08 2 7.600000e-08 2 7.606000e-08 2 7.650000e-08 2 7.656000e-08 2 7.700000e-08 2
+ 7.706000e-08 2 7.750000e-08 2 7.756000e-08 2 7.800000e-08 2 7.806000e-08 2 7.850000e-08 2
+ 7.856000e-08 2 7.900000e-08 2 7.906000e-08 2 7.950000e-08 2 7.956000e-08 2 8.000000e-08 2
+ 8.006000e-08 2 8.050000e-08 2 8.056000e-08 2 8.100000e-08 2 8.106000e-08 2 8.150000e-08 2
+ 8.156000e-08 2 8.200000e-08 2 8.206000e-08 2 8.250000e-08 2 8.256000e-08 2 8.300000e-08 2
+ 8.306000e-08 2 8.350000e-08 2 8.356000e-08 2 8.400000e-08 2 8.406000e-08 2 8.450000e-08 2
+ 8.456000e-08 2 8.500000e-08 2 8.506000e-08 2 8.550000e-08 2 8.556000e-08 2 8.600000e-08 2
+ 8.606000e-08 2 8.650000e-08 2 8.656000e-08 2 8.700000e-08 2 8.706000e-08 2 8.750000e-08 2
+ 8.756000e-08 2 8.800000e-08 2 8.806000e-08 2 8.850000e-08 2 8.856000e-08 2 8.900000e-08 2
+ 8.906000e-08 2 8.950000e-08 2 8.956000e-08 2 9.000000e-08 2 9.006000e-08 2 9.050000e-08 2
+ 9.056000e-08 2 9.100000e-08 2 9.106000e-08 2 9.150000e-08 2 9.156000e-08 2 9.200000e-08 2
+ 9.206000e-08 2 9.250000e-08 2 9.256000e-08 2 9.300000e-08 2 9.306000e-08 2 9.350000e-08 2
+ 9.356000e-08 2 9.400000e-08 2 9.406000e-08 2 9.450000e-08 2 9.456000e-08 2 9.500000e-08 2
+ 9.506000e-08 2 9.550000e-08 2 9.556000e-08 2 9.600000e-08 2 9.606000e-08 2 9.650000e-08 2
+ 9.656000e-08 2 9.700000e-08 2 9.700000e-08 2
+ )
