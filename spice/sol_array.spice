.subckt sol_array
+ SUM CALA CALB VDD VSS VSW VBN VCN THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 BIN0 BIN1 BIN2 BIN3 SELA0 SELA1 SELA2 SELA3 SELA4
+ SELA5 SELA6 SELA7 SELA8 SELA9 SELA10 SELA11 SELA12 SELA13 SELA14 SELA15 SELB0 SELB1 SELB2 SELB3
+ SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17
+ TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31
+ TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45
+ TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59

* INPUT BUFFERS
Xbuf_therm0 THERM0 VSS VSS VDD VDD therm0_buf sky130_fd_sc_hd__buf_2
Xbuf_therm1 THERM1 VSS VSS VDD VDD therm1_buf sky130_fd_sc_hd__buf_2
Xbuf_therm2 THERM2 VSS VSS VDD VDD therm2_buf sky130_fd_sc_hd__buf_2
Xbuf_therm3 THERM3 VSS VSS VDD VDD therm3_buf sky130_fd_sc_hd__buf_2
Xbuf_therm4 THERM4 VSS VSS VDD VDD therm4_buf sky130_fd_sc_hd__buf_2
Xbuf_therm5 THERM5 VSS VSS VDD VDD therm5_buf sky130_fd_sc_hd__buf_2
Xbuf_therm6 THERM6 VSS VSS VDD VDD therm6_buf sky130_fd_sc_hd__buf_2
Xbuf_therm7 THERM7 VSS VSS VDD VDD therm7_buf sky130_fd_sc_hd__buf_2
Xbuf_therm8 THERM8 VSS VSS VDD VDD therm8_buf sky130_fd_sc_hd__buf_2
Xbuf_therm9 THERM9 VSS VSS VDD VDD therm9_buf sky130_fd_sc_hd__buf_2
Xbuf_therm10 THERM10 VSS VSS VDD VDD therm10_buf sky130_fd_sc_hd__buf_2
Xbuf_therm11 THERM11 VSS VSS VDD VDD therm11_buf sky130_fd_sc_hd__buf_2
Xbuf_therm12 THERM12 VSS VSS VDD VDD therm12_buf sky130_fd_sc_hd__buf_2
Xbuf_therm13 THERM13 VSS VSS VDD VDD therm13_buf sky130_fd_sc_hd__buf_2
Xbuf_therm14 THERM14 VSS VSS VDD VDD therm14_buf sky130_fd_sc_hd__buf_2

Xbuf_bin0 BIN0 VSS VSS VDD VDD bin0_buf sky130_fd_sc_hd__buf_2
Xbuf_bin1 BIN1 VSS VSS VDD VDD bin1_buf sky130_fd_sc_hd__buf_2
Xbuf_bin2 BIN2 VSS VSS VDD VDD bin2_buf sky130_fd_sc_hd__buf_2
Xbuf_bin3 BIN3 VSS VSS VDD VDD bin3_buf sky130_fd_sc_hd__buf_2

Xbuf_sela0 SELA0 VSS VSS VDD VDD sela0_buf sky130_fd_sc_hd__buf_2
Xbuf_sela1 SELA1 VSS VSS VDD VDD sela1_buf sky130_fd_sc_hd__buf_2
Xbuf_sela2 SELA2 VSS VSS VDD VDD sela2_buf sky130_fd_sc_hd__buf_2
Xbuf_sela3 SELA3 VSS VSS VDD VDD sela3_buf sky130_fd_sc_hd__buf_2
Xbuf_sela4 SELA4 VSS VSS VDD VDD sela4_buf sky130_fd_sc_hd__buf_2
Xbuf_sela5 SELA5 VSS VSS VDD VDD sela5_buf sky130_fd_sc_hd__buf_2
Xbuf_sela6 SELA6 VSS VSS VDD VDD sela6_buf sky130_fd_sc_hd__buf_2
Xbuf_sela7 SELA7 VSS VSS VDD VDD sela7_buf sky130_fd_sc_hd__buf_2
Xbuf_sela8 SELA8 VSS VSS VDD VDD sela8_buf sky130_fd_sc_hd__buf_2
Xbuf_sela9 SELA9 VSS VSS VDD VDD sela9_buf sky130_fd_sc_hd__buf_2
Xbuf_sela10 SELA10 VSS VSS VDD VDD sela10_buf sky130_fd_sc_hd__buf_2
Xbuf_sela11 SELA11 VSS VSS VDD VDD sela11_buf sky130_fd_sc_hd__buf_2
Xbuf_sela12 SELA12 VSS VSS VDD VDD sela12_buf sky130_fd_sc_hd__buf_2
Xbuf_sela13 SELA13 VSS VSS VDD VDD sela13_buf sky130_fd_sc_hd__buf_2
Xbuf_sela14 SELA14 VSS VSS VDD VDD sela14_buf sky130_fd_sc_hd__buf_2
Xbuf_sela15 SELA15 VSS VSS VDD VDD sela15_buf sky130_fd_sc_hd__buf_2

Xbuf_selb0 SELB0 VSS VSS VDD VDD selb0_buf sky130_fd_sc_hd__buf_2
Xbuf_selb1 SELB1 VSS VSS VDD VDD selb1_buf sky130_fd_sc_hd__buf_2
Xbuf_selb2 SELB2 VSS VSS VDD VDD selb2_buf sky130_fd_sc_hd__buf_2
Xbuf_selb3 SELB3 VSS VSS VDD VDD selb3_buf sky130_fd_sc_hd__buf_2
Xbuf_selb4 SELB4 VSS VSS VDD VDD selb4_buf sky130_fd_sc_hd__buf_2
Xbuf_selb5 SELB5 VSS VSS VDD VDD selb5_buf sky130_fd_sc_hd__buf_2
Xbuf_selb6 SELB6 VSS VSS VDD VDD selb6_buf sky130_fd_sc_hd__buf_2
Xbuf_selb7 SELB7 VSS VSS VDD VDD selb7_buf sky130_fd_sc_hd__buf_2
Xbuf_selb8 SELB8 VSS VSS VDD VDD selb8_buf sky130_fd_sc_hd__buf_2
Xbuf_selb9 SELB9 VSS VSS VDD VDD selb9_buf sky130_fd_sc_hd__buf_2
Xbuf_selb10 SELB10 VSS VSS VDD VDD selb10_buf sky130_fd_sc_hd__buf_2
Xbuf_selb11 SELB11 VSS VSS VDD VDD selb11_buf sky130_fd_sc_hd__buf_2
Xbuf_selb12 SELB12 VSS VSS VDD VDD selb12_buf sky130_fd_sc_hd__buf_2
Xbuf_selb13 SELB13 VSS VSS VDD VDD selb13_buf sky130_fd_sc_hd__buf_2
Xbuf_selb14 SELB14 VSS VSS VDD VDD selb14_buf sky130_fd_sc_hd__buf_2
Xbuf_selb15 SELB15 VSS VSS VDD VDD selb15_buf sky130_fd_sc_hd__buf_2

Xbuf_trim0 TRIM0 VSS VSS VDD VDD trim0_buf sky130_fd_sc_hd__buf_2
Xbuf_trim1 TRIM1 VSS VSS VDD VDD trim1_buf sky130_fd_sc_hd__buf_2
Xbuf_trim2 TRIM2 VSS VSS VDD VDD trim2_buf sky130_fd_sc_hd__buf_2
Xbuf_trim3 TRIM3 VSS VSS VDD VDD trim3_buf sky130_fd_sc_hd__buf_2
Xbuf_trim4 TRIM4 VSS VSS VDD VDD trim4_buf sky130_fd_sc_hd__buf_2
Xbuf_trim5 TRIM5 VSS VSS VDD VDD trim5_buf sky130_fd_sc_hd__buf_2
Xbuf_trim6 TRIM6 VSS VSS VDD VDD trim6_buf sky130_fd_sc_hd__buf_2
Xbuf_trim7 TRIM7 VSS VSS VDD VDD trim7_buf sky130_fd_sc_hd__buf_2
Xbuf_trim8 TRIM8 VSS VSS VDD VDD trim8_buf sky130_fd_sc_hd__buf_2
Xbuf_trim9 TRIM9 VSS VSS VDD VDD trim9_buf sky130_fd_sc_hd__buf_2
Xbuf_trim10 TRIM10 VSS VSS VDD VDD trim10_buf sky130_fd_sc_hd__buf_2
Xbuf_trim11 TRIM11 VSS VSS VDD VDD trim11_buf sky130_fd_sc_hd__buf_2
Xbuf_trim12 TRIM12 VSS VSS VDD VDD trim12_buf sky130_fd_sc_hd__buf_2
Xbuf_trim13 TRIM13 VSS VSS VDD VDD trim13_buf sky130_fd_sc_hd__buf_2
Xbuf_trim14 TRIM14 VSS VSS VDD VDD trim14_buf sky130_fd_sc_hd__buf_2
Xbuf_trim15 TRIM15 VSS VSS VDD VDD trim15_buf sky130_fd_sc_hd__buf_2
Xbuf_trim16 TRIM16 VSS VSS VDD VDD trim16_buf sky130_fd_sc_hd__buf_2
Xbuf_trim17 TRIM17 VSS VSS VDD VDD trim17_buf sky130_fd_sc_hd__buf_2
Xbuf_trim18 TRIM18 VSS VSS VDD VDD trim18_buf sky130_fd_sc_hd__buf_2
Xbuf_trim19 TRIM19 VSS VSS VDD VDD trim19_buf sky130_fd_sc_hd__buf_2
Xbuf_trim20 TRIM20 VSS VSS VDD VDD trim20_buf sky130_fd_sc_hd__buf_2
Xbuf_trim21 TRIM21 VSS VSS VDD VDD trim21_buf sky130_fd_sc_hd__buf_2
Xbuf_trim22 TRIM22 VSS VSS VDD VDD trim22_buf sky130_fd_sc_hd__buf_2
Xbuf_trim23 TRIM23 VSS VSS VDD VDD trim23_buf sky130_fd_sc_hd__buf_2
Xbuf_trim24 TRIM24 VSS VSS VDD VDD trim24_buf sky130_fd_sc_hd__buf_2
Xbuf_trim25 TRIM25 VSS VSS VDD VDD trim25_buf sky130_fd_sc_hd__buf_2
Xbuf_trim26 TRIM26 VSS VSS VDD VDD trim26_buf sky130_fd_sc_hd__buf_2
Xbuf_trim27 TRIM27 VSS VSS VDD VDD trim27_buf sky130_fd_sc_hd__buf_2
Xbuf_trim28 TRIM28 VSS VSS VDD VDD trim28_buf sky130_fd_sc_hd__buf_2
Xbuf_trim29 TRIM29 VSS VSS VDD VDD trim29_buf sky130_fd_sc_hd__buf_2
Xbuf_trim30 TRIM30 VSS VSS VDD VDD trim30_buf sky130_fd_sc_hd__buf_2
Xbuf_trim31 TRIM31 VSS VSS VDD VDD trim31_buf sky130_fd_sc_hd__buf_2
Xbuf_trim32 TRIM32 VSS VSS VDD VDD trim32_buf sky130_fd_sc_hd__buf_2
Xbuf_trim33 TRIM33 VSS VSS VDD VDD trim33_buf sky130_fd_sc_hd__buf_2
Xbuf_trim34 TRIM34 VSS VSS VDD VDD trim34_buf sky130_fd_sc_hd__buf_2
Xbuf_trim35 TRIM35 VSS VSS VDD VDD trim35_buf sky130_fd_sc_hd__buf_2
Xbuf_trim36 TRIM36 VSS VSS VDD VDD trim36_buf sky130_fd_sc_hd__buf_2
Xbuf_trim37 TRIM37 VSS VSS VDD VDD trim37_buf sky130_fd_sc_hd__buf_2
Xbuf_trim38 TRIM38 VSS VSS VDD VDD trim38_buf sky130_fd_sc_hd__buf_2
Xbuf_trim39 TRIM39 VSS VSS VDD VDD trim39_buf sky130_fd_sc_hd__buf_2
Xbuf_trim40 TRIM40 VSS VSS VDD VDD trim40_buf sky130_fd_sc_hd__buf_2
Xbuf_trim41 TRIM41 VSS VSS VDD VDD trim41_buf sky130_fd_sc_hd__buf_2
Xbuf_trim42 TRIM42 VSS VSS VDD VDD trim42_buf sky130_fd_sc_hd__buf_2
Xbuf_trim43 TRIM43 VSS VSS VDD VDD trim43_buf sky130_fd_sc_hd__buf_2
Xbuf_trim44 TRIM44 VSS VSS VDD VDD trim44_buf sky130_fd_sc_hd__buf_2
Xbuf_trim45 TRIM45 VSS VSS VDD VDD trim45_buf sky130_fd_sc_hd__buf_2
Xbuf_trim46 TRIM46 VSS VSS VDD VDD trim46_buf sky130_fd_sc_hd__buf_2
Xbuf_trim47 TRIM47 VSS VSS VDD VDD trim47_buf sky130_fd_sc_hd__buf_2
Xbuf_trim48 TRIM48 VSS VSS VDD VDD trim48_buf sky130_fd_sc_hd__buf_2
Xbuf_trim49 TRIM49 VSS VSS VDD VDD trim49_buf sky130_fd_sc_hd__buf_2
Xbuf_trim50 TRIM50 VSS VSS VDD VDD trim50_buf sky130_fd_sc_hd__buf_2
Xbuf_trim51 TRIM51 VSS VSS VDD VDD trim51_buf sky130_fd_sc_hd__buf_2
Xbuf_trim52 TRIM52 VSS VSS VDD VDD trim52_buf sky130_fd_sc_hd__buf_2
Xbuf_trim53 TRIM53 VSS VSS VDD VDD trim53_buf sky130_fd_sc_hd__buf_2
Xbuf_trim54 TRIM54 VSS VSS VDD VDD trim54_buf sky130_fd_sc_hd__buf_2
Xbuf_trim55 TRIM55 VSS VSS VDD VDD trim55_buf sky130_fd_sc_hd__buf_2
Xbuf_trim56 TRIM56 VSS VSS VDD VDD trim56_buf sky130_fd_sc_hd__buf_2
Xbuf_trim57 TRIM57 VSS VSS VDD VDD trim57_buf sky130_fd_sc_hd__buf_2
Xbuf_trim58 TRIM58 VSS VSS VDD VDD trim58_buf sky130_fd_sc_hd__buf_2
Xbuf_trim59 TRIM59 VSS VSS VDD VDD trim59_buf sky130_fd_sc_hd__buf_2

* MSB DRIVERS AND SOURCES
Xdrv_msb0 VDD VSW VSS therm0_buf sela0_buf selb0_buf out_msb0 dump_msb0 cala_msb0 calb_msb0 sol_drv
Xmsb0 SUM VDD CALA CALB VBN VCN out_msb0 dump_msb0 cala_msb0 calb_msb0 trim0_buf trim1_buf trim2_buf trim3_buf VSS sol_msb

Xdrv_msb1 VDD VSW VSS therm1_buf sela1_buf selb1_buf out_msb1 dump_msb1 cala_msb1 calb_msb1 sol_drv
Xmsb1 SUM VDD CALA CALB VBN VCN out_msb1 dump_msb1 cala_msb1 calb_msb1 trim4_buf trim5_buf trim6_buf trim7_buf VSS sol_msb

Xdrv_msb2 VDD VSW VSS therm2_buf sela2_buf selb2_buf out_msb2 dump_msb2 cala_msb2 calb_msb2 sol_drv
Xmsb2 SUM VDD CALA CALB VBN VCN out_msb2 dump_msb2 cala_msb2 calb_msb2 trim8_buf trim9_buf trim10_buf trim11_buf VSS sol_msb

Xdrv_msb3 VDD VSW VSS therm3_buf sela3_buf selb3_buf out_msb3 dump_msb3 cala_msb3 calb_msb3 sol_drv
Xmsb3 SUM VDD CALA CALB VBN VCN out_msb3 dump_msb3 cala_msb3 calb_msb3 trim12_buf trim13_buf trim14_buf trim15_buf VSS sol_msb

Xdrv_msb4 VDD VSW VSS therm4_buf sela4_buf selb4_buf out_msb4 dump_msb4 cala_msb4 calb_msb4 sol_drv
Xmsb4 SUM VDD CALA CALB VBN VCN out_msb4 dump_msb4 cala_msb4 calb_msb4 trim16_buf trim17_buf trim18_buf trim19_buf VSS sol_msb

Xdrv_msb5 VDD VSW VSS therm5_buf sela5_buf selb5_buf out_msb5 dump_msb5 cala_msb5 calb_msb5 sol_drv
Xmsb5 SUM VDD CALA CALB VBN VCN out_msb5 dump_msb5 cala_msb5 calb_msb5 trim20_buf trim21_buf trim22_buf trim23_buf VSS sol_msb

Xdrv_msb6 VDD VSW VSS therm6_buf sela6_buf selb6_buf out_msb6 dump_msb6 cala_msb6 calb_msb6 sol_drv
Xmsb6 SUM VDD CALA CALB VBN VCN out_msb6 dump_msb6 cala_msb6 calb_msb6 trim24_buf trim25_buf trim26_buf trim27_buf VSS sol_msb

Xdrv_msb7 VDD VSW VSS therm7_buf sela7_buf selb7_buf out_msb7 dump_msb7 cala_msb7 calb_msb7 sol_drv
Xmsb7 SUM VDD CALA CALB VBN VCN out_msb7 dump_msb7 cala_msb7 calb_msb7 trim28_buf trim29_buf trim30_buf trim31_buf VSS sol_msb

Xdrv_msb8 VDD VSW VSS therm8_buf sela8_buf selb8_buf out_msb8 dump_msb8 cala_msb8 calb_msb8 sol_drv
Xmsb8 SUM VDD CALA CALB VBN VCN out_msb8 dump_msb8 cala_msb8 calb_msb8 trim32_buf trim33_buf trim34_buf trim35_buf VSS sol_msb

Xdrv_msb9 VDD VSW VSS therm9_buf sela9_buf selb9_buf out_msb9 dump_msb9 cala_msb9 calb_msb9 sol_drv
Xmsb9 SUM VDD CALA CALB VBN VCN out_msb9 dump_msb9 cala_msb9 calb_msb9 trim36_buf trim37_buf trim38_buf trim39_buf VSS sol_msb

Xdrv_msb10 VDD VSW VSS therm10_buf sela10_buf selb10_buf out_msb10 dump_msb10 cala_msb10 calb_msb10 sol_drv
Xmsb10 SUM VDD CALA CALB VBN VCN out_msb10 dump_msb10 cala_msb10 calb_msb10 trim40_buf trim41_buf trim42_buf trim43_buf VSS sol_msb

Xdrv_msb11 VDD VSW VSS therm11_buf sela11_buf selb11_buf out_msb11 dump_msb11 cala_msb11 calb_msb11 sol_drv
Xmsb11 SUM VDD CALA CALB VBN VCN out_msb11 dump_msb11 cala_msb11 calb_msb11 trim44_buf trim45_buf trim46_buf trim47_buf VSS sol_msb

Xdrv_msb12 VDD VSW VSS therm12_buf sela12_buf selb12_buf out_msb12 dump_msb12 cala_msb12 calb_msb12 sol_drv
Xmsb12 SUM VDD CALA CALB VBN VCN out_msb12 dump_msb12 cala_msb12 calb_msb12 trim48_buf trim49_buf trim50_buf trim51_buf VSS sol_msb

Xdrv_msb13 VDD VSW VSS therm13_buf sela13_buf selb13_buf out_msb13 dump_msb13 cala_msb13 calb_msb13 sol_drv
Xmsb13 SUM VDD CALA CALB VBN VCN out_msb13 dump_msb13 cala_msb13 calb_msb13 trim52_buf trim53_buf trim54_buf trim55_buf VSS sol_msb

Xdrv_msb14 VDD VSW VSS therm14_buf sela14_buf selb14_buf out_msb14 dump_msb14 cala_msb14 calb_msb14 sol_drv
Xmsb14 SUM VDD CALA CALB VBN VCN out_msb14 dump_msb14 cala_msb14 calb_msb14 trim56_buf trim57_buf trim58_buf trim59_buf VSS sol_msb

* BINARY SECTION
Xdrv_bin0 VDD VSW VSS bin0_buf VSS VSS out_bin0 dump_bin0 cala_bin0 calb_bin0 sol_drv
Xdrv_bin1 VDD VSW VSS bin1_buf VSS VSS out_bin1 dump_bin1 cala_bin1 calb_bin1 sol_drv
Xdrv_bin2 VDD VSW VSS bin2_buf VSS VSS out_bin2 dump_bin2 cala_bin2 calb_bin2 sol_drv
Xdrv_bin3 VDD VSW VSS bin3_buf VSS VSS out_bin3 dump_bin3 cala_bin3 calb_bin3 sol_drv
Xlsb SUM VDD VBN VCN out_bin3 out_bin2 out_bin1 out_bin0 dump_bin3 dump_bin2 dump_bin1 dump_bin0 VSS sol_lsb

* REFERENCE UNIT
* D is held high so the driver's unused G_OUT takes the idle state, which leaves every switch of the
* reference open and stops its current once calibration no longer selects it.
Xdrv_ref VDD VSW VSS VDD sela15_buf selb15_buf out_ref dump_ref cala_ref calb_ref sol_drv
Xref VDD CALA CALB VBN VCN cala_ref calb_ref dump_ref VSS sol_ref

* WIRING
* Plain capacitors stand for the estimated wiring of the array until it is drawn.
Cwire_sum SUM VSS 400f
Cwire_cala CALA VSS 250f
Cwire_calb CALB VSS 250f
Cwire_vbn VBN VSS 300f
Cwire_vcn VCN VSS 300f
Cwire_vsw VSW VSS 400f
.ends sol_array
