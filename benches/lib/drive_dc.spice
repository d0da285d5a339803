* LOGIC STAND-IN FOR DC BENCHES
* Drives the logic pins of sol_core from control voltages: CODE (0 to 255), one trim code per MSB
* (TC0 to TC14, 0 to 15) and the index of the source steered to each comparator load (SELIDXA,
* SELIDXB: 0 to 14 for an MSB, 15 for the reference, -1 for none). Each pin is fed through 1 kOhm.
.subckt drive_dc VDD VSS CODE SELIDXA SELIDXB TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 TC10 TC11 TC12
+ TC13 TC14 ENA CMPCK THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10
+ THERM11 THERM12 THERM13 THERM14 BIN0 BIN1 BIN2 BIN3 SELA0 SELA1 SELA2 SELA3 SELA4 SELA5 SELA6 SELA7
+ SELA8 SELA9 SELA10 SELA11 SELA12 SELA13 SELA14 SELA15 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6
+ SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19
+ TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33
+ TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47
+ TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59

* ENABLE AND COMPARATOR CLOCK
Bena ena_s VSS V = v(VDD, VSS)
Rena ena_s ENA 1k
Rck CMPCK VSS 1k

* THERMOMETER AND BINARY BITS
Btherm0 therm0_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 0 ? 1 : 0)
Rtherm0 therm0_s THERM0 1k
Btherm1 therm1_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 1 ? 1 : 0)
Rtherm1 therm1_s THERM1 1k
Btherm2 therm2_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 2 ? 1 : 0)
Rtherm2 therm2_s THERM2 1k
Btherm3 therm3_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 3 ? 1 : 0)
Rtherm3 therm3_s THERM3 1k
Btherm4 therm4_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 4 ? 1 : 0)
Rtherm4 therm4_s THERM4 1k
Btherm5 therm5_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 5 ? 1 : 0)
Rtherm5 therm5_s THERM5 1k
Btherm6 therm6_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 6 ? 1 : 0)
Rtherm6 therm6_s THERM6 1k
Btherm7 therm7_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 7 ? 1 : 0)
Rtherm7 therm7_s THERM7 1k
Btherm8 therm8_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 8 ? 1 : 0)
Rtherm8 therm8_s THERM8 1k
Btherm9 therm9_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 9 ? 1 : 0)
Rtherm9 therm9_s THERM9 1k
Btherm10 therm10_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 10 ? 1 : 0)
Rtherm10 therm10_s THERM10 1k
Btherm11 therm11_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 11 ? 1 : 0)
Rtherm11 therm11_s THERM11 1k
Btherm12 therm12_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 12 ? 1 : 0)
Rtherm12 therm12_s THERM12 1k
Btherm13 therm13_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 13 ? 1 : 0)
Rtherm13 therm13_s THERM13 1k
Btherm14 therm14_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 16 + 0.01) > 14 ? 1 : 0)
Rtherm14 therm14_s THERM14 1k
Bbin0 bin0_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 1 + 0.01) - 2 * floor(v(CODE, VSS) / 2 + 0.01))
Rbin0 bin0_s BIN0 1k
Bbin1 bin1_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 2 + 0.01) - 2 * floor(v(CODE, VSS) / 4 + 0.01))
Rbin1 bin1_s BIN1 1k
Bbin2 bin2_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 4 + 0.01) - 2 * floor(v(CODE, VSS) / 8 + 0.01))
Rbin2 bin2_s BIN2 1k
Bbin3 bin3_s VSS V = v(VDD, VSS) * (floor(v(CODE, VSS) / 8 + 0.01) - 2 * floor(v(CODE, VSS) / 16 + 0.01))
Rbin3 bin3_s BIN3 1k

* CALIBRATION STEERING
Bsela0 sela0_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 0) < 0.5 ? 1 : 0)
Rsela0 sela0_s SELA0 1k
Bsela1 sela1_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 1) < 0.5 ? 1 : 0)
Rsela1 sela1_s SELA1 1k
Bsela2 sela2_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 2) < 0.5 ? 1 : 0)
Rsela2 sela2_s SELA2 1k
Bsela3 sela3_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 3) < 0.5 ? 1 : 0)
Rsela3 sela3_s SELA3 1k
Bsela4 sela4_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 4) < 0.5 ? 1 : 0)
Rsela4 sela4_s SELA4 1k
Bsela5 sela5_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 5) < 0.5 ? 1 : 0)
Rsela5 sela5_s SELA5 1k
Bsela6 sela6_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 6) < 0.5 ? 1 : 0)
Rsela6 sela6_s SELA6 1k
Bsela7 sela7_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 7) < 0.5 ? 1 : 0)
Rsela7 sela7_s SELA7 1k
Bsela8 sela8_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 8) < 0.5 ? 1 : 0)
Rsela8 sela8_s SELA8 1k
Bsela9 sela9_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 9) < 0.5 ? 1 : 0)
Rsela9 sela9_s SELA9 1k
Bsela10 sela10_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 10) < 0.5 ? 1 : 0)
Rsela10 sela10_s SELA10 1k
Bsela11 sela11_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 11) < 0.5 ? 1 : 0)
Rsela11 sela11_s SELA11 1k
Bsela12 sela12_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 12) < 0.5 ? 1 : 0)
Rsela12 sela12_s SELA12 1k
Bsela13 sela13_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 13) < 0.5 ? 1 : 0)
Rsela13 sela13_s SELA13 1k
Bsela14 sela14_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 14) < 0.5 ? 1 : 0)
Rsela14 sela14_s SELA14 1k
Bsela15 sela15_s VSS V = v(VDD, VSS) * (abs(v(SELIDXA, VSS) - 15) < 0.5 ? 1 : 0)
Rsela15 sela15_s SELA15 1k
Bselb0 selb0_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 0) < 0.5 ? 1 : 0)
Rselb0 selb0_s SELB0 1k
Bselb1 selb1_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 1) < 0.5 ? 1 : 0)
Rselb1 selb1_s SELB1 1k
Bselb2 selb2_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 2) < 0.5 ? 1 : 0)
Rselb2 selb2_s SELB2 1k
Bselb3 selb3_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 3) < 0.5 ? 1 : 0)
Rselb3 selb3_s SELB3 1k
Bselb4 selb4_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 4) < 0.5 ? 1 : 0)
Rselb4 selb4_s SELB4 1k
Bselb5 selb5_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 5) < 0.5 ? 1 : 0)
Rselb5 selb5_s SELB5 1k
Bselb6 selb6_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 6) < 0.5 ? 1 : 0)
Rselb6 selb6_s SELB6 1k
Bselb7 selb7_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 7) < 0.5 ? 1 : 0)
Rselb7 selb7_s SELB7 1k
Bselb8 selb8_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 8) < 0.5 ? 1 : 0)
Rselb8 selb8_s SELB8 1k
Bselb9 selb9_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 9) < 0.5 ? 1 : 0)
Rselb9 selb9_s SELB9 1k
Bselb10 selb10_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 10) < 0.5 ? 1 : 0)
Rselb10 selb10_s SELB10 1k
Bselb11 selb11_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 11) < 0.5 ? 1 : 0)
Rselb11 selb11_s SELB11 1k
Bselb12 selb12_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 12) < 0.5 ? 1 : 0)
Rselb12 selb12_s SELB12 1k
Bselb13 selb13_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 13) < 0.5 ? 1 : 0)
Rselb13 selb13_s SELB13 1k
Bselb14 selb14_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 14) < 0.5 ? 1 : 0)
Rselb14 selb14_s SELB14 1k
Bselb15 selb15_s VSS V = v(VDD, VSS) * (abs(v(SELIDXB, VSS) - 15) < 0.5 ? 1 : 0)
Rselb15 selb15_s SELB15 1k

* TRIM BITS
Btrim0 trim0_s VSS V = v(VDD, VSS) * (floor(v(TC0, VSS) / 1 + 0.01) - 2 * floor(v(TC0, VSS) / 2 + 0.01))
Rtrim0 trim0_s TRIM0 1k
Btrim1 trim1_s VSS V = v(VDD, VSS) * (floor(v(TC0, VSS) / 2 + 0.01) - 2 * floor(v(TC0, VSS) / 4 + 0.01))
Rtrim1 trim1_s TRIM1 1k
Btrim2 trim2_s VSS V = v(VDD, VSS) * (floor(v(TC0, VSS) / 4 + 0.01) - 2 * floor(v(TC0, VSS) / 8 + 0.01))
Rtrim2 trim2_s TRIM2 1k
Btrim3 trim3_s VSS V = v(VDD, VSS) * (floor(v(TC0, VSS) / 8 + 0.01) - 2 * floor(v(TC0, VSS) / 16 + 0.01))
Rtrim3 trim3_s TRIM3 1k
Btrim4 trim4_s VSS V = v(VDD, VSS) * (floor(v(TC1, VSS) / 1 + 0.01) - 2 * floor(v(TC1, VSS) / 2 + 0.01))
Rtrim4 trim4_s TRIM4 1k
Btrim5 trim5_s VSS V = v(VDD, VSS) * (floor(v(TC1, VSS) / 2 + 0.01) - 2 * floor(v(TC1, VSS) / 4 + 0.01))
Rtrim5 trim5_s TRIM5 1k
Btrim6 trim6_s VSS V = v(VDD, VSS) * (floor(v(TC1, VSS) / 4 + 0.01) - 2 * floor(v(TC1, VSS) / 8 + 0.01))
Rtrim6 trim6_s TRIM6 1k
Btrim7 trim7_s VSS V = v(VDD, VSS) * (floor(v(TC1, VSS) / 8 + 0.01) - 2 * floor(v(TC1, VSS) / 16 + 0.01))
Rtrim7 trim7_s TRIM7 1k
Btrim8 trim8_s VSS V = v(VDD, VSS) * (floor(v(TC2, VSS) / 1 + 0.01) - 2 * floor(v(TC2, VSS) / 2 + 0.01))
Rtrim8 trim8_s TRIM8 1k
Btrim9 trim9_s VSS V = v(VDD, VSS) * (floor(v(TC2, VSS) / 2 + 0.01) - 2 * floor(v(TC2, VSS) / 4 + 0.01))
Rtrim9 trim9_s TRIM9 1k
Btrim10 trim10_s VSS V = v(VDD, VSS) * (floor(v(TC2, VSS) / 4 + 0.01) - 2 * floor(v(TC2, VSS) / 8 + 0.01))
Rtrim10 trim10_s TRIM10 1k
Btrim11 trim11_s VSS V = v(VDD, VSS) * (floor(v(TC2, VSS) / 8 + 0.01) - 2 * floor(v(TC2, VSS) / 16 + 0.01))
Rtrim11 trim11_s TRIM11 1k
Btrim12 trim12_s VSS V = v(VDD, VSS) * (floor(v(TC3, VSS) / 1 + 0.01) - 2 * floor(v(TC3, VSS) / 2 + 0.01))
Rtrim12 trim12_s TRIM12 1k
Btrim13 trim13_s VSS V = v(VDD, VSS) * (floor(v(TC3, VSS) / 2 + 0.01) - 2 * floor(v(TC3, VSS) / 4 + 0.01))
Rtrim13 trim13_s TRIM13 1k
Btrim14 trim14_s VSS V = v(VDD, VSS) * (floor(v(TC3, VSS) / 4 + 0.01) - 2 * floor(v(TC3, VSS) / 8 + 0.01))
Rtrim14 trim14_s TRIM14 1k
Btrim15 trim15_s VSS V = v(VDD, VSS) * (floor(v(TC3, VSS) / 8 + 0.01) - 2 * floor(v(TC3, VSS) / 16 + 0.01))
Rtrim15 trim15_s TRIM15 1k
Btrim16 trim16_s VSS V = v(VDD, VSS) * (floor(v(TC4, VSS) / 1 + 0.01) - 2 * floor(v(TC4, VSS) / 2 + 0.01))
Rtrim16 trim16_s TRIM16 1k
Btrim17 trim17_s VSS V = v(VDD, VSS) * (floor(v(TC4, VSS) / 2 + 0.01) - 2 * floor(v(TC4, VSS) / 4 + 0.01))
Rtrim17 trim17_s TRIM17 1k
Btrim18 trim18_s VSS V = v(VDD, VSS) * (floor(v(TC4, VSS) / 4 + 0.01) - 2 * floor(v(TC4, VSS) / 8 + 0.01))
Rtrim18 trim18_s TRIM18 1k
Btrim19 trim19_s VSS V = v(VDD, VSS) * (floor(v(TC4, VSS) / 8 + 0.01) - 2 * floor(v(TC4, VSS) / 16 + 0.01))
Rtrim19 trim19_s TRIM19 1k
Btrim20 trim20_s VSS V = v(VDD, VSS) * (floor(v(TC5, VSS) / 1 + 0.01) - 2 * floor(v(TC5, VSS) / 2 + 0.01))
Rtrim20 trim20_s TRIM20 1k
Btrim21 trim21_s VSS V = v(VDD, VSS) * (floor(v(TC5, VSS) / 2 + 0.01) - 2 * floor(v(TC5, VSS) / 4 + 0.01))
Rtrim21 trim21_s TRIM21 1k
Btrim22 trim22_s VSS V = v(VDD, VSS) * (floor(v(TC5, VSS) / 4 + 0.01) - 2 * floor(v(TC5, VSS) / 8 + 0.01))
Rtrim22 trim22_s TRIM22 1k
Btrim23 trim23_s VSS V = v(VDD, VSS) * (floor(v(TC5, VSS) / 8 + 0.01) - 2 * floor(v(TC5, VSS) / 16 + 0.01))
Rtrim23 trim23_s TRIM23 1k
Btrim24 trim24_s VSS V = v(VDD, VSS) * (floor(v(TC6, VSS) / 1 + 0.01) - 2 * floor(v(TC6, VSS) / 2 + 0.01))
Rtrim24 trim24_s TRIM24 1k
Btrim25 trim25_s VSS V = v(VDD, VSS) * (floor(v(TC6, VSS) / 2 + 0.01) - 2 * floor(v(TC6, VSS) / 4 + 0.01))
Rtrim25 trim25_s TRIM25 1k
Btrim26 trim26_s VSS V = v(VDD, VSS) * (floor(v(TC6, VSS) / 4 + 0.01) - 2 * floor(v(TC6, VSS) / 8 + 0.01))
Rtrim26 trim26_s TRIM26 1k
Btrim27 trim27_s VSS V = v(VDD, VSS) * (floor(v(TC6, VSS) / 8 + 0.01) - 2 * floor(v(TC6, VSS) / 16 + 0.01))
Rtrim27 trim27_s TRIM27 1k
Btrim28 trim28_s VSS V = v(VDD, VSS) * (floor(v(TC7, VSS) / 1 + 0.01) - 2 * floor(v(TC7, VSS) / 2 + 0.01))
Rtrim28 trim28_s TRIM28 1k
Btrim29 trim29_s VSS V = v(VDD, VSS) * (floor(v(TC7, VSS) / 2 + 0.01) - 2 * floor(v(TC7, VSS) / 4 + 0.01))
Rtrim29 trim29_s TRIM29 1k
Btrim30 trim30_s VSS V = v(VDD, VSS) * (floor(v(TC7, VSS) / 4 + 0.01) - 2 * floor(v(TC7, VSS) / 8 + 0.01))
Rtrim30 trim30_s TRIM30 1k
Btrim31 trim31_s VSS V = v(VDD, VSS) * (floor(v(TC7, VSS) / 8 + 0.01) - 2 * floor(v(TC7, VSS) / 16 + 0.01))
Rtrim31 trim31_s TRIM31 1k
Btrim32 trim32_s VSS V = v(VDD, VSS) * (floor(v(TC8, VSS) / 1 + 0.01) - 2 * floor(v(TC8, VSS) / 2 + 0.01))
Rtrim32 trim32_s TRIM32 1k
Btrim33 trim33_s VSS V = v(VDD, VSS) * (floor(v(TC8, VSS) / 2 + 0.01) - 2 * floor(v(TC8, VSS) / 4 + 0.01))
Rtrim33 trim33_s TRIM33 1k
Btrim34 trim34_s VSS V = v(VDD, VSS) * (floor(v(TC8, VSS) / 4 + 0.01) - 2 * floor(v(TC8, VSS) / 8 + 0.01))
Rtrim34 trim34_s TRIM34 1k
Btrim35 trim35_s VSS V = v(VDD, VSS) * (floor(v(TC8, VSS) / 8 + 0.01) - 2 * floor(v(TC8, VSS) / 16 + 0.01))
Rtrim35 trim35_s TRIM35 1k
Btrim36 trim36_s VSS V = v(VDD, VSS) * (floor(v(TC9, VSS) / 1 + 0.01) - 2 * floor(v(TC9, VSS) / 2 + 0.01))
Rtrim36 trim36_s TRIM36 1k
Btrim37 trim37_s VSS V = v(VDD, VSS) * (floor(v(TC9, VSS) / 2 + 0.01) - 2 * floor(v(TC9, VSS) / 4 + 0.01))
Rtrim37 trim37_s TRIM37 1k
Btrim38 trim38_s VSS V = v(VDD, VSS) * (floor(v(TC9, VSS) / 4 + 0.01) - 2 * floor(v(TC9, VSS) / 8 + 0.01))
Rtrim38 trim38_s TRIM38 1k
Btrim39 trim39_s VSS V = v(VDD, VSS) * (floor(v(TC9, VSS) / 8 + 0.01) - 2 * floor(v(TC9, VSS) / 16 + 0.01))
Rtrim39 trim39_s TRIM39 1k
Btrim40 trim40_s VSS V = v(VDD, VSS) * (floor(v(TC10, VSS) / 1 + 0.01) - 2 * floor(v(TC10, VSS) / 2 + 0.01))
Rtrim40 trim40_s TRIM40 1k
Btrim41 trim41_s VSS V = v(VDD, VSS) * (floor(v(TC10, VSS) / 2 + 0.01) - 2 * floor(v(TC10, VSS) / 4 + 0.01))
Rtrim41 trim41_s TRIM41 1k
Btrim42 trim42_s VSS V = v(VDD, VSS) * (floor(v(TC10, VSS) / 4 + 0.01) - 2 * floor(v(TC10, VSS) / 8 + 0.01))
Rtrim42 trim42_s TRIM42 1k
Btrim43 trim43_s VSS V = v(VDD, VSS) * (floor(v(TC10, VSS) / 8 + 0.01) - 2 * floor(v(TC10, VSS) / 16 + 0.01))
Rtrim43 trim43_s TRIM43 1k
Btrim44 trim44_s VSS V = v(VDD, VSS) * (floor(v(TC11, VSS) / 1 + 0.01) - 2 * floor(v(TC11, VSS) / 2 + 0.01))
Rtrim44 trim44_s TRIM44 1k
Btrim45 trim45_s VSS V = v(VDD, VSS) * (floor(v(TC11, VSS) / 2 + 0.01) - 2 * floor(v(TC11, VSS) / 4 + 0.01))
Rtrim45 trim45_s TRIM45 1k
Btrim46 trim46_s VSS V = v(VDD, VSS) * (floor(v(TC11, VSS) / 4 + 0.01) - 2 * floor(v(TC11, VSS) / 8 + 0.01))
Rtrim46 trim46_s TRIM46 1k
Btrim47 trim47_s VSS V = v(VDD, VSS) * (floor(v(TC11, VSS) / 8 + 0.01) - 2 * floor(v(TC11, VSS) / 16 + 0.01))
Rtrim47 trim47_s TRIM47 1k
Btrim48 trim48_s VSS V = v(VDD, VSS) * (floor(v(TC12, VSS) / 1 + 0.01) - 2 * floor(v(TC12, VSS) / 2 + 0.01))
Rtrim48 trim48_s TRIM48 1k
Btrim49 trim49_s VSS V = v(VDD, VSS) * (floor(v(TC12, VSS) / 2 + 0.01) - 2 * floor(v(TC12, VSS) / 4 + 0.01))
Rtrim49 trim49_s TRIM49 1k
Btrim50 trim50_s VSS V = v(VDD, VSS) * (floor(v(TC12, VSS) / 4 + 0.01) - 2 * floor(v(TC12, VSS) / 8 + 0.01))
Rtrim50 trim50_s TRIM50 1k
Btrim51 trim51_s VSS V = v(VDD, VSS) * (floor(v(TC12, VSS) / 8 + 0.01) - 2 * floor(v(TC12, VSS) / 16 + 0.01))
Rtrim51 trim51_s TRIM51 1k
Btrim52 trim52_s VSS V = v(VDD, VSS) * (floor(v(TC13, VSS) / 1 + 0.01) - 2 * floor(v(TC13, VSS) / 2 + 0.01))
Rtrim52 trim52_s TRIM52 1k
Btrim53 trim53_s VSS V = v(VDD, VSS) * (floor(v(TC13, VSS) / 2 + 0.01) - 2 * floor(v(TC13, VSS) / 4 + 0.01))
Rtrim53 trim53_s TRIM53 1k
Btrim54 trim54_s VSS V = v(VDD, VSS) * (floor(v(TC13, VSS) / 4 + 0.01) - 2 * floor(v(TC13, VSS) / 8 + 0.01))
Rtrim54 trim54_s TRIM54 1k
Btrim55 trim55_s VSS V = v(VDD, VSS) * (floor(v(TC13, VSS) / 8 + 0.01) - 2 * floor(v(TC13, VSS) / 16 + 0.01))
Rtrim55 trim55_s TRIM55 1k
Btrim56 trim56_s VSS V = v(VDD, VSS) * (floor(v(TC14, VSS) / 1 + 0.01) - 2 * floor(v(TC14, VSS) / 2 + 0.01))
Rtrim56 trim56_s TRIM56 1k
Btrim57 trim57_s VSS V = v(VDD, VSS) * (floor(v(TC14, VSS) / 2 + 0.01) - 2 * floor(v(TC14, VSS) / 4 + 0.01))
Rtrim57 trim57_s TRIM57 1k
Btrim58 trim58_s VSS V = v(VDD, VSS) * (floor(v(TC14, VSS) / 4 + 0.01) - 2 * floor(v(TC14, VSS) / 8 + 0.01))
Rtrim58 trim58_s TRIM58 1k
Btrim59 trim59_s VSS V = v(VDD, VSS) * (floor(v(TC14, VSS) / 8 + 0.01) - 2 * floor(v(TC14, VSS) / 16 + 0.01))
Rtrim59 trim59_s TRIM59 1k
.ends drive_dc
