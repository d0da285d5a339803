* ANALOG CORE
* Bias, array, stage, comparator and the VHH clamp, with the logic pins as the kit buffers' inputs.
.subckt sol_core VDD VHH VSS OUT IREF ENA CMPCK DEC THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 BIN0 BIN1 BIN2 BIN3 SELA0 SELA1 SELA2 SELA3 SELA4
+ SELA5 SELA6 SELA7 SELA8 SELA9 SELA10 SELA11 SELA12 SELA13 SELA14 SELA15 SELB0 SELB1 SELB2 SELB3
+ SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17
+ TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31
+ TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45
+ TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59

Xenable ENA VSS VSS VDD VDD ENB sky130_fd_sc_hd__buf_2
Xclock CMPCK VSS VSS VDD VDD CKB sky130_fd_sc_hd__buf_2
Xbias VDD VSS IREF ENB VBN VCN VSW IREP sol_bias
Xarray SUM CALA CALB VDD VSS VSW VBN VCN
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12
+ THERM13 THERM14 BIN0 BIN1 BIN2 BIN3 SELA0 SELA1 SELA2 SELA3 SELA4 SELA5 SELA6 SELA7 SELA8 SELA9
+ SELA10 SELA11 SELA12 SELA13 SELA14 SELA15 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8
+ SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21
+ TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35
+ TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49
+ TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 sol_array
Xstage SUM OUT VHH VDD IREP VSS sol_stage
Xcomparator VDD VSS CALA CALB CKB ENB DEC sol_cmp
Xclamp VHH VSS sol_clamp
.ends sol_core

* TOP LEVEL WITH LOGIC
* sol_ctrl runs as a Verilator model through d_cosim. Its inputs are sampled by adc bridges at
* mid-supply, and each of its outputs reaches the analog cells through a kit buffer.
.subckt soltrack VDD VHH VSS OUT IREF CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TRIM_LOAD TRIM_IN0
+ TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TRIM_IN7 TRIM_IN8 TRIM_IN9 TRIM_IN10 TRIM_IN11
+ TRIM_IN12 TRIM_IN13 TRIM_IN14 TRIM_IN15 TRIM_IN16 TRIM_IN17 TRIM_IN18 TRIM_IN19 TRIM_IN20 TRIM_IN21
+ TRIM_IN22 TRIM_IN23 TRIM_IN24 TRIM_IN25 TRIM_IN26 TRIM_IN27 TRIM_IN28 TRIM_IN29 TRIM_IN30 TRIM_IN31
+ TRIM_IN32 TRIM_IN33 TRIM_IN34 TRIM_IN35 TRIM_IN36 TRIM_IN37 TRIM_IN38 TRIM_IN39 TRIM_IN40 TRIM_IN41
+ TRIM_IN42 TRIM_IN43 TRIM_IN44 TRIM_IN45 TRIM_IN46 TRIM_IN47 TRIM_IN48 TRIM_IN49 TRIM_IN50 TRIM_IN51
+ TRIM_IN52 TRIM_IN53 TRIM_IN54 TRIM_IN55 TRIM_IN56 TRIM_IN57 TRIM_IN58 TRIM_IN59 TRIM_OUT0 TRIM_OUT1
+ TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 TRIM_OUT6 TRIM_OUT7 TRIM_OUT8 TRIM_OUT9 TRIM_OUT10
+ TRIM_OUT11 TRIM_OUT12 TRIM_OUT13 TRIM_OUT14 TRIM_OUT15 TRIM_OUT16 TRIM_OUT17 TRIM_OUT18 TRIM_OUT19
+ TRIM_OUT20 TRIM_OUT21 TRIM_OUT22 TRIM_OUT23 TRIM_OUT24 TRIM_OUT25 TRIM_OUT26 TRIM_OUT27 TRIM_OUT28
+ TRIM_OUT29 TRIM_OUT30 TRIM_OUT31 TRIM_OUT32 TRIM_OUT33 TRIM_OUT34 TRIM_OUT35 TRIM_OUT36 TRIM_OUT37
+ TRIM_OUT38 TRIM_OUT39 TRIM_OUT40 TRIM_OUT41 TRIM_OUT42 TRIM_OUT43 TRIM_OUT44 TRIM_OUT45 TRIM_OUT46
+ TRIM_OUT47 TRIM_OUT48 TRIM_OUT49 TRIM_OUT50 TRIM_OUT51 TRIM_OUT52 TRIM_OUT53 TRIM_OUT54 TRIM_OUT55
+ TRIM_OUT56 TRIM_OUT57 TRIM_OUT58 TRIM_OUT59 CAL_DONE

* ANALOG CORE
* Placed first so its mismatch draw is the same as in the DC benches that instantiate sol_core alone.
Xcore VDD VHH VSS OUT IREF ena_l cmpck_l DEC therm0_l therm1_l therm2_l therm3_l therm4_l therm5_l
+ therm6_l therm7_l therm8_l therm9_l therm10_l therm11_l therm12_l therm13_l therm14_l bin0_l bin1_l
+ bin2_l bin3_l sela0_l sela1_l sela2_l sela3_l sela4_l sela5_l sela6_l sela7_l sela8_l sela9_l
+ sela10_l sela11_l sela12_l sela13_l sela14_l sela15_l selb0_l selb1_l selb2_l selb3_l selb4_l
+ selb5_l selb6_l selb7_l selb8_l selb9_l selb10_l selb11_l selb12_l selb13_l selb14_l selb15_l
+ trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l trim6_l trim7_l trim8_l trim9_l trim10_l trim11_l
+ trim12_l trim13_l trim14_l trim15_l trim16_l trim17_l trim18_l trim19_l trim20_l trim21_l trim22_l
+ trim23_l trim24_l trim25_l trim26_l trim27_l trim28_l trim29_l trim30_l trim31_l trim32_l trim33_l
+ trim34_l trim35_l trim36_l trim37_l trim38_l trim39_l trim40_l trim41_l trim42_l trim43_l trim44_l
+ trim45_l trim46_l trim47_l trim48_l trim49_l trim50_l trim51_l trim52_l trim53_l trim54_l trim55_l
+ trim56_l trim57_l trim58_l trim59_l sol_core

* LOGIC INPUTS
Ain [CLK RST_N EN TRIM_LOAD DEC CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM_IN59 TRIM_IN58
+ TRIM_IN57 TRIM_IN56 TRIM_IN55 TRIM_IN54 TRIM_IN53 TRIM_IN52 TRIM_IN51 TRIM_IN50 TRIM_IN49 TRIM_IN48
+ TRIM_IN47 TRIM_IN46 TRIM_IN45 TRIM_IN44 TRIM_IN43 TRIM_IN42 TRIM_IN41 TRIM_IN40 TRIM_IN39 TRIM_IN38
+ TRIM_IN37 TRIM_IN36 TRIM_IN35 TRIM_IN34 TRIM_IN33 TRIM_IN32 TRIM_IN31 TRIM_IN30 TRIM_IN29 TRIM_IN28
+ TRIM_IN27 TRIM_IN26 TRIM_IN25 TRIM_IN24 TRIM_IN23 TRIM_IN22 TRIM_IN21 TRIM_IN20 TRIM_IN19 TRIM_IN18
+ TRIM_IN17 TRIM_IN16 TRIM_IN15 TRIM_IN14 TRIM_IN13 TRIM_IN12 TRIM_IN11 TRIM_IN10 TRIM_IN9 TRIM_IN8
+ TRIM_IN7 TRIM_IN6 TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0]
+ [d_clk d_rst_n d_en d_trim_load d_dec d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trim_in59 d_trim_in58 d_trim_in57 d_trim_in56 d_trim_in55 d_trim_in54 d_trim_in53 d_trim_in52
+ d_trim_in51 d_trim_in50 d_trim_in49 d_trim_in48 d_trim_in47 d_trim_in46 d_trim_in45 d_trim_in44
+ d_trim_in43 d_trim_in42 d_trim_in41 d_trim_in40 d_trim_in39 d_trim_in38 d_trim_in37 d_trim_in36
+ d_trim_in35 d_trim_in34 d_trim_in33 d_trim_in32 d_trim_in31 d_trim_in30 d_trim_in29 d_trim_in28
+ d_trim_in27 d_trim_in26 d_trim_in25 d_trim_in24 d_trim_in23 d_trim_in22 d_trim_in21 d_trim_in20
+ d_trim_in19 d_trim_in18 d_trim_in17 d_trim_in16 d_trim_in15 d_trim_in14 d_trim_in13 d_trim_in12
+ d_trim_in11 d_trim_in10 d_trim_in9 d_trim_in8 d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3
+ d_trim_in2 d_trim_in1 d_trim_in0] sample
.model sample adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-10 fall_delay=1e-10)

* LOGIC
Actrl [d_clk d_rst_n d_en d_trim_load d_dec d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trim_in59 d_trim_in58 d_trim_in57 d_trim_in56 d_trim_in55 d_trim_in54 d_trim_in53 d_trim_in52
+ d_trim_in51 d_trim_in50 d_trim_in49 d_trim_in48 d_trim_in47 d_trim_in46 d_trim_in45 d_trim_in44
+ d_trim_in43 d_trim_in42 d_trim_in41 d_trim_in40 d_trim_in39 d_trim_in38 d_trim_in37 d_trim_in36
+ d_trim_in35 d_trim_in34 d_trim_in33 d_trim_in32 d_trim_in31 d_trim_in30 d_trim_in29 d_trim_in28
+ d_trim_in27 d_trim_in26 d_trim_in25 d_trim_in24 d_trim_in23 d_trim_in22 d_trim_in21 d_trim_in20
+ d_trim_in19 d_trim_in18 d_trim_in17 d_trim_in16 d_trim_in15 d_trim_in14 d_trim_in13 d_trim_in12
+ d_trim_in11 d_trim_in10 d_trim_in9 d_trim_in8 d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3
+ d_trim_in2 d_trim_in1 d_trim_in0]
+ [d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5
+ d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_bin3 d_bin2 d_bin1 d_bin0 d_trim59 d_trim58 d_trim57
+ d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46
+ d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35
+ d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24
+ d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13
+ d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 d_sela15 d_sela14 d_sela13 d_sela12 d_sela11 d_sela10 d_sela9 d_sela8 d_sela7 d_sela6
+ d_sela5 d_sela4 d_sela3 d_sela2 d_sela1 d_sela0 d_selb15 d_selb14 d_selb13 d_selb12 d_selb11
+ d_selb10 d_selb9 d_selb8 d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0 d_ena
+ d_cmpck d_done] null sol_ctrl_model
.model sol_ctrl_model d_cosim simulation="$ROOT/build/cosim/sol_cosim.so"

* LOGIC OUTPUTS
Aout [d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5
+ d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_bin3 d_bin2 d_bin1 d_bin0 d_trim59 d_trim58 d_trim57
+ d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46
+ d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35
+ d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24
+ d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13
+ d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 d_sela15 d_sela14 d_sela13 d_sela12 d_sela11 d_sela10 d_sela9 d_sela8 d_sela7 d_sela6
+ d_sela5 d_sela4 d_sela3 d_sela2 d_sela1 d_sela0 d_selb15 d_selb14 d_selb13 d_selb12 d_selb11
+ d_selb10 d_selb9 d_selb8 d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0 d_ena
+ d_cmpck d_done]
+ [therm14_l therm13_l therm12_l therm11_l therm10_l therm9_l therm8_l therm7_l therm6_l therm5_l
+ therm4_l therm3_l therm2_l therm1_l therm0_l bin3_l bin2_l bin1_l bin0_l trim59_l trim58_l trim57_l
+ trim56_l trim55_l trim54_l trim53_l trim52_l trim51_l trim50_l trim49_l trim48_l trim47_l trim46_l
+ trim45_l trim44_l trim43_l trim42_l trim41_l trim40_l trim39_l trim38_l trim37_l trim36_l trim35_l
+ trim34_l trim33_l trim32_l trim31_l trim30_l trim29_l trim28_l trim27_l trim26_l trim25_l trim24_l
+ trim23_l trim22_l trim21_l trim20_l trim19_l trim18_l trim17_l trim16_l trim15_l trim14_l trim13_l
+ trim12_l trim11_l trim10_l trim9_l trim8_l trim7_l trim6_l trim5_l trim4_l trim3_l trim2_l trim1_l
+ trim0_l sela15_l sela14_l sela13_l sela12_l sela11_l sela10_l sela9_l sela8_l sela7_l sela6_l
+ sela5_l sela4_l sela3_l sela2_l sela1_l sela0_l selb15_l selb14_l selb13_l selb12_l selb11_l
+ selb10_l selb9_l selb8_l selb7_l selb6_l selb5_l selb4_l selb3_l selb2_l selb1_l selb0_l ena_l
+ cmpck_l done_l] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2e-10 t_fall=2e-10)

* TRIM READBACK
Xreadback0 trim0_l VSS VSS VDD VDD TRIM_OUT0 sky130_fd_sc_hd__buf_2
Xreadback1 trim1_l VSS VSS VDD VDD TRIM_OUT1 sky130_fd_sc_hd__buf_2
Xreadback2 trim2_l VSS VSS VDD VDD TRIM_OUT2 sky130_fd_sc_hd__buf_2
Xreadback3 trim3_l VSS VSS VDD VDD TRIM_OUT3 sky130_fd_sc_hd__buf_2
Xreadback4 trim4_l VSS VSS VDD VDD TRIM_OUT4 sky130_fd_sc_hd__buf_2
Xreadback5 trim5_l VSS VSS VDD VDD TRIM_OUT5 sky130_fd_sc_hd__buf_2
Xreadback6 trim6_l VSS VSS VDD VDD TRIM_OUT6 sky130_fd_sc_hd__buf_2
Xreadback7 trim7_l VSS VSS VDD VDD TRIM_OUT7 sky130_fd_sc_hd__buf_2
Xreadback8 trim8_l VSS VSS VDD VDD TRIM_OUT8 sky130_fd_sc_hd__buf_2
Xreadback9 trim9_l VSS VSS VDD VDD TRIM_OUT9 sky130_fd_sc_hd__buf_2
Xreadback10 trim10_l VSS VSS VDD VDD TRIM_OUT10 sky130_fd_sc_hd__buf_2
Xreadback11 trim11_l VSS VSS VDD VDD TRIM_OUT11 sky130_fd_sc_hd__buf_2
Xreadback12 trim12_l VSS VSS VDD VDD TRIM_OUT12 sky130_fd_sc_hd__buf_2
Xreadback13 trim13_l VSS VSS VDD VDD TRIM_OUT13 sky130_fd_sc_hd__buf_2
Xreadback14 trim14_l VSS VSS VDD VDD TRIM_OUT14 sky130_fd_sc_hd__buf_2
Xreadback15 trim15_l VSS VSS VDD VDD TRIM_OUT15 sky130_fd_sc_hd__buf_2
Xreadback16 trim16_l VSS VSS VDD VDD TRIM_OUT16 sky130_fd_sc_hd__buf_2
Xreadback17 trim17_l VSS VSS VDD VDD TRIM_OUT17 sky130_fd_sc_hd__buf_2
Xreadback18 trim18_l VSS VSS VDD VDD TRIM_OUT18 sky130_fd_sc_hd__buf_2
Xreadback19 trim19_l VSS VSS VDD VDD TRIM_OUT19 sky130_fd_sc_hd__buf_2
Xreadback20 trim20_l VSS VSS VDD VDD TRIM_OUT20 sky130_fd_sc_hd__buf_2
Xreadback21 trim21_l VSS VSS VDD VDD TRIM_OUT21 sky130_fd_sc_hd__buf_2
Xreadback22 trim22_l VSS VSS VDD VDD TRIM_OUT22 sky130_fd_sc_hd__buf_2
Xreadback23 trim23_l VSS VSS VDD VDD TRIM_OUT23 sky130_fd_sc_hd__buf_2
Xreadback24 trim24_l VSS VSS VDD VDD TRIM_OUT24 sky130_fd_sc_hd__buf_2
Xreadback25 trim25_l VSS VSS VDD VDD TRIM_OUT25 sky130_fd_sc_hd__buf_2
Xreadback26 trim26_l VSS VSS VDD VDD TRIM_OUT26 sky130_fd_sc_hd__buf_2
Xreadback27 trim27_l VSS VSS VDD VDD TRIM_OUT27 sky130_fd_sc_hd__buf_2
Xreadback28 trim28_l VSS VSS VDD VDD TRIM_OUT28 sky130_fd_sc_hd__buf_2
Xreadback29 trim29_l VSS VSS VDD VDD TRIM_OUT29 sky130_fd_sc_hd__buf_2
Xreadback30 trim30_l VSS VSS VDD VDD TRIM_OUT30 sky130_fd_sc_hd__buf_2
Xreadback31 trim31_l VSS VSS VDD VDD TRIM_OUT31 sky130_fd_sc_hd__buf_2
Xreadback32 trim32_l VSS VSS VDD VDD TRIM_OUT32 sky130_fd_sc_hd__buf_2
Xreadback33 trim33_l VSS VSS VDD VDD TRIM_OUT33 sky130_fd_sc_hd__buf_2
Xreadback34 trim34_l VSS VSS VDD VDD TRIM_OUT34 sky130_fd_sc_hd__buf_2
Xreadback35 trim35_l VSS VSS VDD VDD TRIM_OUT35 sky130_fd_sc_hd__buf_2
Xreadback36 trim36_l VSS VSS VDD VDD TRIM_OUT36 sky130_fd_sc_hd__buf_2
Xreadback37 trim37_l VSS VSS VDD VDD TRIM_OUT37 sky130_fd_sc_hd__buf_2
Xreadback38 trim38_l VSS VSS VDD VDD TRIM_OUT38 sky130_fd_sc_hd__buf_2
Xreadback39 trim39_l VSS VSS VDD VDD TRIM_OUT39 sky130_fd_sc_hd__buf_2
Xreadback40 trim40_l VSS VSS VDD VDD TRIM_OUT40 sky130_fd_sc_hd__buf_2
Xreadback41 trim41_l VSS VSS VDD VDD TRIM_OUT41 sky130_fd_sc_hd__buf_2
Xreadback42 trim42_l VSS VSS VDD VDD TRIM_OUT42 sky130_fd_sc_hd__buf_2
Xreadback43 trim43_l VSS VSS VDD VDD TRIM_OUT43 sky130_fd_sc_hd__buf_2
Xreadback44 trim44_l VSS VSS VDD VDD TRIM_OUT44 sky130_fd_sc_hd__buf_2
Xreadback45 trim45_l VSS VSS VDD VDD TRIM_OUT45 sky130_fd_sc_hd__buf_2
Xreadback46 trim46_l VSS VSS VDD VDD TRIM_OUT46 sky130_fd_sc_hd__buf_2
Xreadback47 trim47_l VSS VSS VDD VDD TRIM_OUT47 sky130_fd_sc_hd__buf_2
Xreadback48 trim48_l VSS VSS VDD VDD TRIM_OUT48 sky130_fd_sc_hd__buf_2
Xreadback49 trim49_l VSS VSS VDD VDD TRIM_OUT49 sky130_fd_sc_hd__buf_2
Xreadback50 trim50_l VSS VSS VDD VDD TRIM_OUT50 sky130_fd_sc_hd__buf_2
Xreadback51 trim51_l VSS VSS VDD VDD TRIM_OUT51 sky130_fd_sc_hd__buf_2
Xreadback52 trim52_l VSS VSS VDD VDD TRIM_OUT52 sky130_fd_sc_hd__buf_2
Xreadback53 trim53_l VSS VSS VDD VDD TRIM_OUT53 sky130_fd_sc_hd__buf_2
Xreadback54 trim54_l VSS VSS VDD VDD TRIM_OUT54 sky130_fd_sc_hd__buf_2
Xreadback55 trim55_l VSS VSS VDD VDD TRIM_OUT55 sky130_fd_sc_hd__buf_2
Xreadback56 trim56_l VSS VSS VDD VDD TRIM_OUT56 sky130_fd_sc_hd__buf_2
Xreadback57 trim57_l VSS VSS VDD VDD TRIM_OUT57 sky130_fd_sc_hd__buf_2
Xreadback58 trim58_l VSS VSS VDD VDD TRIM_OUT58 sky130_fd_sc_hd__buf_2
Xreadback59 trim59_l VSS VSS VDD VDD TRIM_OUT59 sky130_fd_sc_hd__buf_2
Xdone done_l VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2

.ends soltrack
