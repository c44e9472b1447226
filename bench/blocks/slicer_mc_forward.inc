* back-channel line and forward currents of slicer_mc_forward.sp, written by bench/slicer_mc.py --stimulus
.subckt channel_line n f ref
rck_1 n ck_1_0 2.500000e-01
lck_1 ck_1_0 ck_1_1 1.230456e-10
rsck_1_0 ck_1_1 ck_1_2 2.557282e-02
lsck_1_0 ck_1_1 ck_1_2 8.140082e-11
rsck_1_1 ck_1_2 ck_1_3 3.861172e-01
lsck_1_1 ck_1_2 ck_1_3 2.048415e-10
rsck_1_2 ck_1_3 ck_1_4 5.332927e-01
lsck_1_2 ck_1_3 ck_1_4 5.658412e-11
rsck_1_3 ck_1_4 ck_1_5 1.654566e+00
lsck_1_3 ck_1_4 ck_1_5 3.761892e-11
rsck_1_4 ck_1_5 ck_1 3.853417e+00
lsck_1_4 ck_1_5 ck_1 1.752258e-11
rck_2 ck_1 ck_2_0 2.500000e-01
lck_2 ck_2_0 ck_2_1 1.230456e-10
rsck_2_0 ck_2_1 ck_2_2 2.557282e-02
lsck_2_0 ck_2_1 ck_2_2 8.140082e-11
rsck_2_1 ck_2_2 ck_2_3 3.861172e-01
lsck_2_1 ck_2_2 ck_2_3 2.048415e-10
rsck_2_2 ck_2_3 ck_2_4 5.332927e-01
lsck_2_2 ck_2_3 ck_2_4 5.658412e-11
rsck_2_3 ck_2_4 ck_2_5 1.654566e+00
lsck_2_3 ck_2_4 ck_2_5 3.761892e-11
rsck_2_4 ck_2_5 ck_2 3.853417e+00
lsck_2_4 ck_2_5 ck_2 1.752258e-11
rck_3 ck_2 ck_3_0 2.500000e-01
lck_3 ck_3_0 ck_3_1 1.230456e-10
rsck_3_0 ck_3_1 ck_3_2 2.557282e-02
lsck_3_0 ck_3_1 ck_3_2 8.140082e-11
rsck_3_1 ck_3_2 ck_3_3 3.861172e-01
lsck_3_1 ck_3_2 ck_3_3 2.048415e-10
rsck_3_2 ck_3_3 ck_3_4 5.332927e-01
lsck_3_2 ck_3_3 ck_3_4 5.658412e-11
rsck_3_3 ck_3_4 ck_3_5 1.654566e+00
lsck_3_3 ck_3_4 ck_3_5 3.761892e-11
rsck_3_4 ck_3_5 ck_3 3.853417e+00
lsck_3_4 ck_3_5 ck_3 1.752258e-11
rck_4 ck_3 ck_4_0 2.500000e-01
lck_4 ck_4_0 ck_4_1 1.230456e-10
rsck_4_0 ck_4_1 ck_4_2 2.557282e-02
lsck_4_0 ck_4_1 ck_4_2 8.140082e-11
rsck_4_1 ck_4_2 ck_4_3 3.861172e-01
lsck_4_1 ck_4_2 ck_4_3 2.048415e-10
rsck_4_2 ck_4_3 ck_4_4 5.332927e-01
lsck_4_2 ck_4_3 ck_4_4 5.658412e-11
rsck_4_3 ck_4_4 ck_4_5 1.654566e+00
lsck_4_3 ck_4_4 ck_4_5 3.761892e-11
rsck_4_4 ck_4_5 ck_4 3.853417e+00
lsck_4_4 ck_4_5 ck_4 1.752258e-11
rck_5 ck_4 ck_5_0 2.500000e-01
lck_5 ck_5_0 ck_5_1 1.230456e-10
rsck_5_0 ck_5_1 ck_5_2 2.557282e-02
lsck_5_0 ck_5_1 ck_5_2 8.140082e-11
rsck_5_1 ck_5_2 ck_5_3 3.861172e-01
lsck_5_1 ck_5_2 ck_5_3 2.048415e-10
rsck_5_2 ck_5_3 ck_5_4 5.332927e-01
lsck_5_2 ck_5_3 ck_5_4 5.658412e-11
rsck_5_3 ck_5_4 ck_5_5 1.654566e+00
lsck_5_3 ck_5_4 ck_5_5 3.761892e-11
rsck_5_4 ck_5_5 ck_5 3.853417e+00
lsck_5_4 ck_5_5 ck_5 1.752258e-11
rck_6 ck_5 ck_6_0 2.500000e-01
lck_6 ck_6_0 ck_6_1 1.230456e-10
rsck_6_0 ck_6_1 ck_6_2 2.557282e-02
lsck_6_0 ck_6_1 ck_6_2 8.140082e-11
rsck_6_1 ck_6_2 ck_6_3 3.861172e-01
lsck_6_1 ck_6_2 ck_6_3 2.048415e-10
rsck_6_2 ck_6_3 ck_6_4 5.332927e-01
lsck_6_2 ck_6_3 ck_6_4 5.658412e-11
rsck_6_3 ck_6_4 ck_6_5 1.654566e+00
lsck_6_3 ck_6_4 ck_6_5 3.761892e-11
rsck_6_4 ck_6_5 ck_6 3.853417e+00
lsck_6_4 ck_6_5 ck_6 1.752258e-11
rck_7 ck_6 ck_7_0 2.500000e-01
lck_7 ck_7_0 ck_7_1 1.230456e-10
rsck_7_0 ck_7_1 ck_7_2 2.557282e-02
lsck_7_0 ck_7_1 ck_7_2 8.140082e-11
rsck_7_1 ck_7_2 ck_7_3 3.861172e-01
lsck_7_1 ck_7_2 ck_7_3 2.048415e-10
rsck_7_2 ck_7_3 ck_7_4 5.332927e-01
lsck_7_2 ck_7_3 ck_7_4 5.658412e-11
rsck_7_3 ck_7_4 ck_7_5 1.654566e+00
lsck_7_3 ck_7_4 ck_7_5 3.761892e-11
rsck_7_4 ck_7_5 ck_7 3.853417e+00
lsck_7_4 ck_7_5 ck_7 1.752258e-11
rck_8 ck_7 ck_8_0 2.500000e-01
lck_8 ck_8_0 ck_8_1 1.230456e-10
rsck_8_0 ck_8_1 ck_8_2 2.557282e-02
lsck_8_0 ck_8_1 ck_8_2 8.140082e-11
rsck_8_1 ck_8_2 ck_8_3 3.861172e-01
lsck_8_1 ck_8_2 ck_8_3 2.048415e-10
rsck_8_2 ck_8_3 ck_8_4 5.332927e-01
lsck_8_2 ck_8_3 ck_8_4 5.658412e-11
rsck_8_3 ck_8_4 ck_8_5 1.654566e+00
lsck_8_3 ck_8_4 ck_8_5 3.761892e-11
rsck_8_4 ck_8_5 ck_8 3.853417e+00
lsck_8_4 ck_8_5 ck_8 1.752258e-11
rck_9 ck_8 ck_9_0 2.500000e-01
lck_9 ck_9_0 ck_9_1 1.230456e-10
rsck_9_0 ck_9_1 ck_9_2 2.557282e-02
lsck_9_0 ck_9_1 ck_9_2 8.140082e-11
rsck_9_1 ck_9_2 ck_9_3 3.861172e-01
lsck_9_1 ck_9_2 ck_9_3 2.048415e-10
rsck_9_2 ck_9_3 ck_9_4 5.332927e-01
lsck_9_2 ck_9_3 ck_9_4 5.658412e-11
rsck_9_3 ck_9_4 ck_9_5 1.654566e+00
lsck_9_3 ck_9_4 ck_9_5 3.761892e-11
rsck_9_4 ck_9_5 ck_9 3.853417e+00
lsck_9_4 ck_9_5 ck_9 1.752258e-11
rck_10 ck_9 ck_10_0 2.500000e-01
lck_10 ck_10_0 ck_10_1 1.230456e-10
rsck_10_0 ck_10_1 ck_10_2 2.557282e-02
lsck_10_0 ck_10_1 ck_10_2 8.140082e-11
rsck_10_1 ck_10_2 ck_10_3 3.861172e-01
lsck_10_1 ck_10_2 ck_10_3 2.048415e-10
rsck_10_2 ck_10_3 ck_10_4 5.332927e-01
lsck_10_2 ck_10_3 ck_10_4 5.658412e-11
rsck_10_3 ck_10_4 ck_10_5 1.654566e+00
lsck_10_3 ck_10_4 ck_10_5 3.761892e-11
rsck_10_4 ck_10_5 ck_10 3.853417e+00
lsck_10_4 ck_10_5 ck_10 1.752258e-11
rck_11 ck_10 ck_11_0 2.500000e-01
lck_11 ck_11_0 ck_11_1 1.230456e-10
rsck_11_0 ck_11_1 ck_11_2 2.557282e-02
lsck_11_0 ck_11_1 ck_11_2 8.140082e-11
rsck_11_1 ck_11_2 ck_11_3 3.861172e-01
lsck_11_1 ck_11_2 ck_11_3 2.048415e-10
rsck_11_2 ck_11_3 ck_11_4 5.332927e-01
lsck_11_2 ck_11_3 ck_11_4 5.658412e-11
rsck_11_3 ck_11_4 ck_11_5 1.654566e+00
lsck_11_3 ck_11_4 ck_11_5 3.761892e-11
rsck_11_4 ck_11_5 ck_11 3.853417e+00
lsck_11_4 ck_11_5 ck_11 1.752258e-11
rck_12 ck_11 ck_12_0 2.500000e-01
lck_12 ck_12_0 ck_12_1 1.230456e-10
rsck_12_0 ck_12_1 ck_12_2 2.557282e-02
lsck_12_0 ck_12_1 ck_12_2 8.140082e-11
rsck_12_1 ck_12_2 ck_12_3 3.861172e-01
lsck_12_1 ck_12_2 ck_12_3 2.048415e-10
rsck_12_2 ck_12_3 ck_12_4 5.332927e-01
lsck_12_2 ck_12_3 ck_12_4 5.658412e-11
rsck_12_3 ck_12_4 ck_12_5 1.654566e+00
lsck_12_3 ck_12_4 ck_12_5 3.761892e-11
rsck_12_4 ck_12_5 ck_12 3.853417e+00
lsck_12_4 ck_12_5 ck_12 1.752258e-11
rck_13 ck_12 ck_13_0 2.500000e-01
lck_13 ck_13_0 ck_13_1 1.230456e-10
rsck_13_0 ck_13_1 ck_13_2 2.557282e-02
lsck_13_0 ck_13_1 ck_13_2 8.140082e-11
rsck_13_1 ck_13_2 ck_13_3 3.861172e-01
lsck_13_1 ck_13_2 ck_13_3 2.048415e-10
rsck_13_2 ck_13_3 ck_13_4 5.332927e-01
lsck_13_2 ck_13_3 ck_13_4 5.658412e-11
rsck_13_3 ck_13_4 ck_13_5 1.654566e+00
lsck_13_3 ck_13_4 ck_13_5 3.761892e-11
rsck_13_4 ck_13_5 ck_13 3.853417e+00
lsck_13_4 ck_13_5 ck_13 1.752258e-11
rck_14 ck_13 ck_14_0 2.500000e-01
lck_14 ck_14_0 ck_14_1 1.230456e-10
rsck_14_0 ck_14_1 ck_14_2 2.557282e-02
lsck_14_0 ck_14_1 ck_14_2 8.140082e-11
rsck_14_1 ck_14_2 ck_14_3 3.861172e-01
lsck_14_1 ck_14_2 ck_14_3 2.048415e-10
rsck_14_2 ck_14_3 ck_14_4 5.332927e-01
lsck_14_2 ck_14_3 ck_14_4 5.658412e-11
rsck_14_3 ck_14_4 ck_14_5 1.654566e+00
lsck_14_3 ck_14_4 ck_14_5 3.761892e-11
rsck_14_4 ck_14_5 ck_14 3.853417e+00
lsck_14_4 ck_14_5 ck_14 1.752258e-11
rck_15 ck_14 ck_15_0 2.500000e-01
lck_15 ck_15_0 ck_15_1 1.230456e-10
rsck_15_0 ck_15_1 ck_15_2 2.557282e-02
lsck_15_0 ck_15_1 ck_15_2 8.140082e-11
rsck_15_1 ck_15_2 ck_15_3 3.861172e-01
lsck_15_1 ck_15_2 ck_15_3 2.048415e-10
rsck_15_2 ck_15_3 ck_15_4 5.332927e-01
lsck_15_2 ck_15_3 ck_15_4 5.658412e-11
rsck_15_3 ck_15_4 ck_15_5 1.654566e+00
lsck_15_3 ck_15_4 ck_15_5 3.761892e-11
rsck_15_4 ck_15_5 ck_15 3.853417e+00
lsck_15_4 ck_15_5 ck_15 1.752258e-11
rck_16 ck_15 ck_16_0 2.500000e-01
lck_16 ck_16_0 ck_16_1 1.230456e-10
rsck_16_0 ck_16_1 ck_16_2 2.557282e-02
lsck_16_0 ck_16_1 ck_16_2 8.140082e-11
rsck_16_1 ck_16_2 ck_16_3 3.861172e-01
lsck_16_1 ck_16_2 ck_16_3 2.048415e-10
rsck_16_2 ck_16_3 ck_16_4 5.332927e-01
lsck_16_2 ck_16_3 ck_16_4 5.658412e-11
rsck_16_3 ck_16_4 ck_16_5 1.654566e+00
lsck_16_3 ck_16_4 ck_16_5 3.761892e-11
rsck_16_4 ck_16_5 ck_16 3.853417e+00
lsck_16_4 ck_16_5 ck_16 1.752258e-11
rck_17 ck_16 ck_17_0 2.500000e-01
lck_17 ck_17_0 ck_17_1 1.230456e-10
rsck_17_0 ck_17_1 ck_17_2 2.557282e-02
lsck_17_0 ck_17_1 ck_17_2 8.140082e-11
rsck_17_1 ck_17_2 ck_17_3 3.861172e-01
lsck_17_1 ck_17_2 ck_17_3 2.048415e-10
rsck_17_2 ck_17_3 ck_17_4 5.332927e-01
lsck_17_2 ck_17_3 ck_17_4 5.658412e-11
rsck_17_3 ck_17_4 ck_17_5 1.654566e+00
lsck_17_3 ck_17_4 ck_17_5 3.761892e-11
rsck_17_4 ck_17_5 ck_17 3.853417e+00
lsck_17_4 ck_17_5 ck_17 1.752258e-11
rck_18 ck_17 ck_18_0 2.500000e-01
lck_18 ck_18_0 ck_18_1 1.230456e-10
rsck_18_0 ck_18_1 ck_18_2 2.557282e-02
lsck_18_0 ck_18_1 ck_18_2 8.140082e-11
rsck_18_1 ck_18_2 ck_18_3 3.861172e-01
lsck_18_1 ck_18_2 ck_18_3 2.048415e-10
rsck_18_2 ck_18_3 ck_18_4 5.332927e-01
lsck_18_2 ck_18_3 ck_18_4 5.658412e-11
rsck_18_3 ck_18_4 ck_18_5 1.654566e+00
lsck_18_3 ck_18_4 ck_18_5 3.761892e-11
rsck_18_4 ck_18_5 ck_18 3.853417e+00
lsck_18_4 ck_18_5 ck_18 1.752258e-11
rck_19 ck_18 ck_19_0 2.500000e-01
lck_19 ck_19_0 ck_19_1 1.230456e-10
rsck_19_0 ck_19_1 ck_19_2 2.557282e-02
lsck_19_0 ck_19_1 ck_19_2 8.140082e-11
rsck_19_1 ck_19_2 ck_19_3 3.861172e-01
lsck_19_1 ck_19_2 ck_19_3 2.048415e-10
rsck_19_2 ck_19_3 ck_19_4 5.332927e-01
lsck_19_2 ck_19_3 ck_19_4 5.658412e-11
rsck_19_3 ck_19_4 ck_19_5 1.654566e+00
lsck_19_3 ck_19_4 ck_19_5 3.761892e-11
rsck_19_4 ck_19_5 ck_19 3.853417e+00
lsck_19_4 ck_19_5 ck_19 1.752258e-11
rck_20 ck_19 ck_20_0 2.500000e-01
lck_20 ck_20_0 ck_20_1 1.230456e-10
rsck_20_0 ck_20_1 ck_20_2 2.557282e-02
lsck_20_0 ck_20_1 ck_20_2 8.140082e-11
rsck_20_1 ck_20_2 ck_20_3 3.861172e-01
lsck_20_1 ck_20_2 ck_20_3 2.048415e-10
rsck_20_2 ck_20_3 ck_20_4 5.332927e-01
lsck_20_2 ck_20_3 ck_20_4 5.658412e-11
rsck_20_3 ck_20_4 ck_20_5 1.654566e+00
lsck_20_3 ck_20_4 ck_20_5 3.761892e-11
rsck_20_4 ck_20_5 ck_20 3.853417e+00
lsck_20_4 ck_20_5 ck_20 1.752258e-11
rck_21 ck_20 ck_21_0 2.500000e-01
lck_21 ck_21_0 ck_21_1 1.230456e-10
rsck_21_0 ck_21_1 ck_21_2 2.557282e-02
lsck_21_0 ck_21_1 ck_21_2 8.140082e-11
rsck_21_1 ck_21_2 ck_21_3 3.861172e-01
lsck_21_1 ck_21_2 ck_21_3 2.048415e-10
rsck_21_2 ck_21_3 ck_21_4 5.332927e-01
lsck_21_2 ck_21_3 ck_21_4 5.658412e-11
rsck_21_3 ck_21_4 ck_21_5 1.654566e+00
lsck_21_3 ck_21_4 ck_21_5 3.761892e-11
rsck_21_4 ck_21_5 ck_21 3.853417e+00
lsck_21_4 ck_21_5 ck_21 1.752258e-11
rck_22 ck_21 ck_22_0 2.500000e-01
lck_22 ck_22_0 ck_22_1 1.230456e-10
rsck_22_0 ck_22_1 ck_22_2 2.557282e-02
lsck_22_0 ck_22_1 ck_22_2 8.140082e-11
rsck_22_1 ck_22_2 ck_22_3 3.861172e-01
lsck_22_1 ck_22_2 ck_22_3 2.048415e-10
rsck_22_2 ck_22_3 ck_22_4 5.332927e-01
lsck_22_2 ck_22_3 ck_22_4 5.658412e-11
rsck_22_3 ck_22_4 ck_22_5 1.654566e+00
lsck_22_3 ck_22_4 ck_22_5 3.761892e-11
rsck_22_4 ck_22_5 ck_22 3.853417e+00
lsck_22_4 ck_22_5 ck_22 1.752258e-11
rck_23 ck_22 ck_23_0 2.500000e-01
lck_23 ck_23_0 ck_23_1 1.230456e-10
rsck_23_0 ck_23_1 ck_23_2 2.557282e-02
lsck_23_0 ck_23_1 ck_23_2 8.140082e-11
rsck_23_1 ck_23_2 ck_23_3 3.861172e-01
lsck_23_1 ck_23_2 ck_23_3 2.048415e-10
rsck_23_2 ck_23_3 ck_23_4 5.332927e-01
lsck_23_2 ck_23_3 ck_23_4 5.658412e-11
rsck_23_3 ck_23_4 ck_23_5 1.654566e+00
lsck_23_3 ck_23_4 ck_23_5 3.761892e-11
rsck_23_4 ck_23_5 ck_23 3.853417e+00
lsck_23_4 ck_23_5 ck_23 1.752258e-11
rck_24 ck_23 ck_24_0 2.500000e-01
lck_24 ck_24_0 ck_24_1 1.230456e-10
rsck_24_0 ck_24_1 ck_24_2 2.557282e-02
lsck_24_0 ck_24_1 ck_24_2 8.140082e-11
rsck_24_1 ck_24_2 ck_24_3 3.861172e-01
lsck_24_1 ck_24_2 ck_24_3 2.048415e-10
rsck_24_2 ck_24_3 ck_24_4 5.332927e-01
lsck_24_2 ck_24_3 ck_24_4 5.658412e-11
rsck_24_3 ck_24_4 ck_24_5 1.654566e+00
lsck_24_3 ck_24_4 ck_24_5 3.761892e-11
rsck_24_4 ck_24_5 f 3.853417e+00
lsck_24_4 ck_24_5 f 1.752258e-11
cck_0 n ref 3.054055e-14
rdck_0_0 n ck_0_d0 7.135134e+05
cdck_0_0 ck_0_d0 ref 1.115291e-15
rdck_0_1 n ck_0_d1 1.478898e+05
cdck_0_1 ck_0_d1 ref 5.380861e-16
rdck_0_2 n ck_0_d2 9.724889e+03
cdck_0_2 ck_0_d2 ref 8.182867e-16
rdck_0_3 n ck_0_d3 2.168717e+03
cdck_0_3 ck_0_d3 ref 3.669333e-16
cck_1 ck_1 ref 6.108111e-14
rdck_1_0 ck_1 ck_1_d0 3.567567e+05
cdck_1_0 ck_1_d0 ref 2.230581e-15
rdck_1_1 ck_1 ck_1_d1 7.394492e+04
cdck_1_1 ck_1_d1 ref 1.076172e-15
rdck_1_2 ck_1 ck_1_d2 4.862445e+03
cdck_1_2 ck_1_d2 ref 1.636573e-15
rdck_1_3 ck_1 ck_1_d3 1.084359e+03
cdck_1_3 ck_1_d3 ref 7.338667e-16
cck_2 ck_2 ref 6.108111e-14
rdck_2_0 ck_2 ck_2_d0 3.567567e+05
cdck_2_0 ck_2_d0 ref 2.230581e-15
rdck_2_1 ck_2 ck_2_d1 7.394492e+04
cdck_2_1 ck_2_d1 ref 1.076172e-15
rdck_2_2 ck_2 ck_2_d2 4.862445e+03
cdck_2_2 ck_2_d2 ref 1.636573e-15
rdck_2_3 ck_2 ck_2_d3 1.084359e+03
cdck_2_3 ck_2_d3 ref 7.338667e-16
cck_3 ck_3 ref 6.108111e-14
rdck_3_0 ck_3 ck_3_d0 3.567567e+05
cdck_3_0 ck_3_d0 ref 2.230581e-15
rdck_3_1 ck_3 ck_3_d1 7.394492e+04
cdck_3_1 ck_3_d1 ref 1.076172e-15
rdck_3_2 ck_3 ck_3_d2 4.862445e+03
cdck_3_2 ck_3_d2 ref 1.636573e-15
rdck_3_3 ck_3 ck_3_d3 1.084359e+03
cdck_3_3 ck_3_d3 ref 7.338667e-16
cck_4 ck_4 ref 6.108111e-14
rdck_4_0 ck_4 ck_4_d0 3.567567e+05
cdck_4_0 ck_4_d0 ref 2.230581e-15
rdck_4_1 ck_4 ck_4_d1 7.394492e+04
cdck_4_1 ck_4_d1 ref 1.076172e-15
rdck_4_2 ck_4 ck_4_d2 4.862445e+03
cdck_4_2 ck_4_d2 ref 1.636573e-15
rdck_4_3 ck_4 ck_4_d3 1.084359e+03
cdck_4_3 ck_4_d3 ref 7.338667e-16
cck_5 ck_5 ref 6.108111e-14
rdck_5_0 ck_5 ck_5_d0 3.567567e+05
cdck_5_0 ck_5_d0 ref 2.230581e-15
rdck_5_1 ck_5 ck_5_d1 7.394492e+04
cdck_5_1 ck_5_d1 ref 1.076172e-15
rdck_5_2 ck_5 ck_5_d2 4.862445e+03
cdck_5_2 ck_5_d2 ref 1.636573e-15
rdck_5_3 ck_5 ck_5_d3 1.084359e+03
cdck_5_3 ck_5_d3 ref 7.338667e-16
cck_6 ck_6 ref 6.108111e-14
rdck_6_0 ck_6 ck_6_d0 3.567567e+05
cdck_6_0 ck_6_d0 ref 2.230581e-15
rdck_6_1 ck_6 ck_6_d1 7.394492e+04
cdck_6_1 ck_6_d1 ref 1.076172e-15
rdck_6_2 ck_6 ck_6_d2 4.862445e+03
cdck_6_2 ck_6_d2 ref 1.636573e-15
rdck_6_3 ck_6 ck_6_d3 1.084359e+03
cdck_6_3 ck_6_d3 ref 7.338667e-16
cck_7 ck_7 ref 6.108111e-14
rdck_7_0 ck_7 ck_7_d0 3.567567e+05
cdck_7_0 ck_7_d0 ref 2.230581e-15
rdck_7_1 ck_7 ck_7_d1 7.394492e+04
cdck_7_1 ck_7_d1 ref 1.076172e-15
rdck_7_2 ck_7 ck_7_d2 4.862445e+03
cdck_7_2 ck_7_d2 ref 1.636573e-15
rdck_7_3 ck_7 ck_7_d3 1.084359e+03
cdck_7_3 ck_7_d3 ref 7.338667e-16
cck_8 ck_8 ref 6.108111e-14
rdck_8_0 ck_8 ck_8_d0 3.567567e+05
cdck_8_0 ck_8_d0 ref 2.230581e-15
rdck_8_1 ck_8 ck_8_d1 7.394492e+04
cdck_8_1 ck_8_d1 ref 1.076172e-15
rdck_8_2 ck_8 ck_8_d2 4.862445e+03
cdck_8_2 ck_8_d2 ref 1.636573e-15
rdck_8_3 ck_8 ck_8_d3 1.084359e+03
cdck_8_3 ck_8_d3 ref 7.338667e-16
cck_9 ck_9 ref 6.108111e-14
rdck_9_0 ck_9 ck_9_d0 3.567567e+05
cdck_9_0 ck_9_d0 ref 2.230581e-15
rdck_9_1 ck_9 ck_9_d1 7.394492e+04
cdck_9_1 ck_9_d1 ref 1.076172e-15
rdck_9_2 ck_9 ck_9_d2 4.862445e+03
cdck_9_2 ck_9_d2 ref 1.636573e-15
rdck_9_3 ck_9 ck_9_d3 1.084359e+03
cdck_9_3 ck_9_d3 ref 7.338667e-16
cck_10 ck_10 ref 6.108111e-14
rdck_10_0 ck_10 ck_10_d0 3.567567e+05
cdck_10_0 ck_10_d0 ref 2.230581e-15
rdck_10_1 ck_10 ck_10_d1 7.394492e+04
cdck_10_1 ck_10_d1 ref 1.076172e-15
rdck_10_2 ck_10 ck_10_d2 4.862445e+03
cdck_10_2 ck_10_d2 ref 1.636573e-15
rdck_10_3 ck_10 ck_10_d3 1.084359e+03
cdck_10_3 ck_10_d3 ref 7.338667e-16
cck_11 ck_11 ref 6.108111e-14
rdck_11_0 ck_11 ck_11_d0 3.567567e+05
cdck_11_0 ck_11_d0 ref 2.230581e-15
rdck_11_1 ck_11 ck_11_d1 7.394492e+04
cdck_11_1 ck_11_d1 ref 1.076172e-15
rdck_11_2 ck_11 ck_11_d2 4.862445e+03
cdck_11_2 ck_11_d2 ref 1.636573e-15
rdck_11_3 ck_11 ck_11_d3 1.084359e+03
cdck_11_3 ck_11_d3 ref 7.338667e-16
cck_12 ck_12 ref 6.108111e-14
rdck_12_0 ck_12 ck_12_d0 3.567567e+05
cdck_12_0 ck_12_d0 ref 2.230581e-15
rdck_12_1 ck_12 ck_12_d1 7.394492e+04
cdck_12_1 ck_12_d1 ref 1.076172e-15
rdck_12_2 ck_12 ck_12_d2 4.862445e+03
cdck_12_2 ck_12_d2 ref 1.636573e-15
rdck_12_3 ck_12 ck_12_d3 1.084359e+03
cdck_12_3 ck_12_d3 ref 7.338667e-16
cck_13 ck_13 ref 6.108111e-14
rdck_13_0 ck_13 ck_13_d0 3.567567e+05
cdck_13_0 ck_13_d0 ref 2.230581e-15
rdck_13_1 ck_13 ck_13_d1 7.394492e+04
cdck_13_1 ck_13_d1 ref 1.076172e-15
rdck_13_2 ck_13 ck_13_d2 4.862445e+03
cdck_13_2 ck_13_d2 ref 1.636573e-15
rdck_13_3 ck_13 ck_13_d3 1.084359e+03
cdck_13_3 ck_13_d3 ref 7.338667e-16
cck_14 ck_14 ref 6.108111e-14
rdck_14_0 ck_14 ck_14_d0 3.567567e+05
cdck_14_0 ck_14_d0 ref 2.230581e-15
rdck_14_1 ck_14 ck_14_d1 7.394492e+04
cdck_14_1 ck_14_d1 ref 1.076172e-15
rdck_14_2 ck_14 ck_14_d2 4.862445e+03
cdck_14_2 ck_14_d2 ref 1.636573e-15
rdck_14_3 ck_14 ck_14_d3 1.084359e+03
cdck_14_3 ck_14_d3 ref 7.338667e-16
cck_15 ck_15 ref 6.108111e-14
rdck_15_0 ck_15 ck_15_d0 3.567567e+05
cdck_15_0 ck_15_d0 ref 2.230581e-15
rdck_15_1 ck_15 ck_15_d1 7.394492e+04
cdck_15_1 ck_15_d1 ref 1.076172e-15
rdck_15_2 ck_15 ck_15_d2 4.862445e+03
cdck_15_2 ck_15_d2 ref 1.636573e-15
rdck_15_3 ck_15 ck_15_d3 1.084359e+03
cdck_15_3 ck_15_d3 ref 7.338667e-16
cck_16 ck_16 ref 6.108111e-14
rdck_16_0 ck_16 ck_16_d0 3.567567e+05
cdck_16_0 ck_16_d0 ref 2.230581e-15
rdck_16_1 ck_16 ck_16_d1 7.394492e+04
cdck_16_1 ck_16_d1 ref 1.076172e-15
rdck_16_2 ck_16 ck_16_d2 4.862445e+03
cdck_16_2 ck_16_d2 ref 1.636573e-15
rdck_16_3 ck_16 ck_16_d3 1.084359e+03
cdck_16_3 ck_16_d3 ref 7.338667e-16
cck_17 ck_17 ref 6.108111e-14
rdck_17_0 ck_17 ck_17_d0 3.567567e+05
cdck_17_0 ck_17_d0 ref 2.230581e-15
rdck_17_1 ck_17 ck_17_d1 7.394492e+04
cdck_17_1 ck_17_d1 ref 1.076172e-15
rdck_17_2 ck_17 ck_17_d2 4.862445e+03
cdck_17_2 ck_17_d2 ref 1.636573e-15
rdck_17_3 ck_17 ck_17_d3 1.084359e+03
cdck_17_3 ck_17_d3 ref 7.338667e-16
cck_18 ck_18 ref 6.108111e-14
rdck_18_0 ck_18 ck_18_d0 3.567567e+05
cdck_18_0 ck_18_d0 ref 2.230581e-15
rdck_18_1 ck_18 ck_18_d1 7.394492e+04
cdck_18_1 ck_18_d1 ref 1.076172e-15
rdck_18_2 ck_18 ck_18_d2 4.862445e+03
cdck_18_2 ck_18_d2 ref 1.636573e-15
rdck_18_3 ck_18 ck_18_d3 1.084359e+03
cdck_18_3 ck_18_d3 ref 7.338667e-16
cck_19 ck_19 ref 6.108111e-14
rdck_19_0 ck_19 ck_19_d0 3.567567e+05
cdck_19_0 ck_19_d0 ref 2.230581e-15
rdck_19_1 ck_19 ck_19_d1 7.394492e+04
cdck_19_1 ck_19_d1 ref 1.076172e-15
rdck_19_2 ck_19 ck_19_d2 4.862445e+03
cdck_19_2 ck_19_d2 ref 1.636573e-15
rdck_19_3 ck_19 ck_19_d3 1.084359e+03
cdck_19_3 ck_19_d3 ref 7.338667e-16
cck_20 ck_20 ref 6.108111e-14
rdck_20_0 ck_20 ck_20_d0 3.567567e+05
cdck_20_0 ck_20_d0 ref 2.230581e-15
rdck_20_1 ck_20 ck_20_d1 7.394492e+04
cdck_20_1 ck_20_d1 ref 1.076172e-15
rdck_20_2 ck_20 ck_20_d2 4.862445e+03
cdck_20_2 ck_20_d2 ref 1.636573e-15
rdck_20_3 ck_20 ck_20_d3 1.084359e+03
cdck_20_3 ck_20_d3 ref 7.338667e-16
cck_21 ck_21 ref 6.108111e-14
rdck_21_0 ck_21 ck_21_d0 3.567567e+05
cdck_21_0 ck_21_d0 ref 2.230581e-15
rdck_21_1 ck_21 ck_21_d1 7.394492e+04
cdck_21_1 ck_21_d1 ref 1.076172e-15
rdck_21_2 ck_21 ck_21_d2 4.862445e+03
cdck_21_2 ck_21_d2 ref 1.636573e-15
rdck_21_3 ck_21 ck_21_d3 1.084359e+03
cdck_21_3 ck_21_d3 ref 7.338667e-16
cck_22 ck_22 ref 6.108111e-14
rdck_22_0 ck_22 ck_22_d0 3.567567e+05
cdck_22_0 ck_22_d0 ref 2.230581e-15
rdck_22_1 ck_22 ck_22_d1 7.394492e+04
cdck_22_1 ck_22_d1 ref 1.076172e-15
rdck_22_2 ck_22 ck_22_d2 4.862445e+03
cdck_22_2 ck_22_d2 ref 1.636573e-15
rdck_22_3 ck_22 ck_22_d3 1.084359e+03
cdck_22_3 ck_22_d3 ref 7.338667e-16
cck_23 ck_23 ref 6.108111e-14
rdck_23_0 ck_23 ck_23_d0 3.567567e+05
cdck_23_0 ck_23_d0 ref 2.230581e-15
rdck_23_1 ck_23 ck_23_d1 7.394492e+04
cdck_23_1 ck_23_d1 ref 1.076172e-15
rdck_23_2 ck_23 ck_23_d2 4.862445e+03
cdck_23_2 ck_23_d2 ref 1.636573e-15
rdck_23_3 ck_23 ck_23_d3 1.084359e+03
cdck_23_3 ck_23_d3 ref 7.338667e-16
cck_24 f ref 3.054055e-14
rdck_24_0 f ck_24_d0 7.135134e+05
cdck_24_0 ck_24_d0 ref 1.115291e-15
rdck_24_1 f ck_24_d1 1.478898e+05
cdck_24_1 ck_24_d1 ref 5.380861e-16
rdck_24_2 f ck_24_d2 9.724889e+03
cdck_24_2 ck_24_d2 ref 8.182867e-16
rdck_24_3 f ck_24_d3 2.168717e+03
cdck_24_3 ck_24_d3 ref 3.669333e-16
.ends channel_line
bpad pad 0 i = 0.004
+ -0.002*(1+tanh((time-4.750000e-11)/5.4614e-12)) +0.004*(1+tanh((time-1.100000e-10)/5.4614e-12)) -0.004*(1+tanh((time-1.725000e-10)/5.4614e-12)) +0.004*(1+tanh((time-4.225000e-10)/5.4614e-12))
+ -0.004*(1+tanh((time-4.850000e-10)/5.4614e-12)) +0.004*(1+tanh((time-6.100000e-10)/5.4614e-12)) -0.004*(1+tanh((time-7.975000e-10)/5.4614e-12)) +0.004*(1+tanh((time-9.225000e-10)/5.4614e-12))
+ -0.004*(1+tanh((time-9.850000e-10)/5.4614e-12)) +0.004*(1+tanh((time-1.047500e-09)/5.4614e-12))
brep rep 0 i = 0.001
+ -0.0005*(1+tanh((time-4.750000e-11)/5.4614e-12)) +0.001*(1+tanh((time-1.100000e-10)/5.4614e-12)) -0.001*(1+tanh((time-1.725000e-10)/5.4614e-12)) +0.001*(1+tanh((time-4.225000e-10)/5.4614e-12))
+ -0.001*(1+tanh((time-4.850000e-10)/5.4614e-12)) +0.001*(1+tanh((time-6.100000e-10)/5.4614e-12)) -0.001*(1+tanh((time-7.975000e-10)/5.4614e-12)) +0.001*(1+tanh((time-9.225000e-10)/5.4614e-12))
+ -0.001*(1+tanh((time-9.850000e-10)/5.4614e-12)) +0.001*(1+tanh((time-1.047500e-09)/5.4614e-12))
