* STORED TRIM CODES
* Every MSB gets the same stored code, fed through 10 kOhm as from the pins of a store.
.subckt trim_store VDD VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 code=8
B0 t0_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R0 t0_s T0 10k
B1 t1_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R1 t1_s T1 10k
B2 t2_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R2 t2_s T2 10k
B3 t3_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R3 t3_s T3 10k
B4 t4_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R4 t4_s T4 10k
B5 t5_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R5 t5_s T5 10k
B6 t6_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R6 t6_s T6 10k
B7 t7_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R7 t7_s T7 10k
B8 t8_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R8 t8_s T8 10k
B9 t9_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R9 t9_s T9 10k
B10 t10_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R10 t10_s T10 10k
B11 t11_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R11 t11_s T11 10k
B12 t12_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R12 t12_s T12 10k
B13 t13_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R13 t13_s T13 10k
B14 t14_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R14 t14_s T14 10k
B15 t15_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R15 t15_s T15 10k
B16 t16_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R16 t16_s T16 10k
B17 t17_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R17 t17_s T17 10k
B18 t18_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R18 t18_s T18 10k
B19 t19_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R19 t19_s T19 10k
B20 t20_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R20 t20_s T20 10k
B21 t21_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R21 t21_s T21 10k
B22 t22_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R22 t22_s T22 10k
B23 t23_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R23 t23_s T23 10k
B24 t24_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R24 t24_s T24 10k
B25 t25_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R25 t25_s T25 10k
B26 t26_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R26 t26_s T26 10k
B27 t27_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R27 t27_s T27 10k
B28 t28_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R28 t28_s T28 10k
B29 t29_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R29 t29_s T29 10k
B30 t30_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R30 t30_s T30 10k
B31 t31_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R31 t31_s T31 10k
B32 t32_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R32 t32_s T32 10k
B33 t33_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R33 t33_s T33 10k
B34 t34_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R34 t34_s T34 10k
B35 t35_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R35 t35_s T35 10k
B36 t36_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R36 t36_s T36 10k
B37 t37_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R37 t37_s T37 10k
B38 t38_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R38 t38_s T38 10k
B39 t39_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R39 t39_s T39 10k
B40 t40_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R40 t40_s T40 10k
B41 t41_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R41 t41_s T41 10k
B42 t42_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R42 t42_s T42 10k
B43 t43_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R43 t43_s T43 10k
B44 t44_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R44 t44_s T44 10k
B45 t45_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R45 t45_s T45 10k
B46 t46_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R46 t46_s T46 10k
B47 t47_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R47 t47_s T47 10k
B48 t48_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R48 t48_s T48 10k
B49 t49_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R49 t49_s T49 10k
B50 t50_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R50 t50_s T50 10k
B51 t51_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R51 t51_s T51 10k
B52 t52_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R52 t52_s T52 10k
B53 t53_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R53 t53_s T53 10k
B54 t54_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R54 t54_s T54 10k
B55 t55_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R55 t55_s T55 10k
B56 t56_s VSS V = v(VDD, VSS) * (floor(code / 1 + 0.01) - 2 * floor(code / 2 + 0.01))
R56 t56_s T56 10k
B57 t57_s VSS V = v(VDD, VSS) * (floor(code / 2 + 0.01) - 2 * floor(code / 4 + 0.01))
R57 t57_s T57 10k
B58 t58_s VSS V = v(VDD, VSS) * (floor(code / 4 + 0.01) - 2 * floor(code / 8 + 0.01))
R58 t58_s T58 10k
B59 t59_s VSS V = v(VDD, VSS) * (floor(code / 8 + 0.01) - 2 * floor(code / 16 + 0.01))
R59 t59_s T59 10k
.ends trim_store
