trim_weights: trim steps of the 15 MSBs through the array's wiring, nominal devices at tt, 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/sol_bias.spice
.include spice/sol_msb.spice
.include spice/sol_lsb.spice
.include spice/sol_ref.spice
.include spice/sol_drv.spice
.include spice/sol_array.spice
.include benches/lib/reference.spice
.param vdd=1.8
.temp 27

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vref ref_s 0 {vdd}
Xreference ref_s iref 0 reference
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Xbias vdd 0 iref en vbn vcn vsw irep sol_bias
Virep irep 0 0.6

* OUTPUT AND CALIBRATION LOADS
Vsum sum 0 0.8
Vcala cala 0 0.8
Vcalb calb 0 0.8

* EVERY MSB ON, BINARY SECTION AND CALIBRATION OFF
Vlogic_high logic_high 0 {vdd}
Vlogic_low logic_low 0 0
Rtherm0 logic_high therm0 100
Rtherm1 logic_high therm1 100
Rtherm2 logic_high therm2 100
Rtherm3 logic_high therm3 100
Rtherm4 logic_high therm4 100
Rtherm5 logic_high therm5 100
Rtherm6 logic_high therm6 100
Rtherm7 logic_high therm7 100
Rtherm8 logic_high therm8 100
Rtherm9 logic_high therm9 100
Rtherm10 logic_high therm10 100
Rtherm11 logic_high therm11 100
Rtherm12 logic_high therm12 100
Rtherm13 logic_high therm13 100
Rtherm14 logic_high therm14 100
Rbin0 logic_low bin0 100
Rbin1 logic_low bin1 100
Rbin2 logic_low bin2 100
Rbin3 logic_low bin3 100
Rsela0 logic_low sela0 100
Rsela1 logic_low sela1 100
Rsela2 logic_low sela2 100
Rsela3 logic_low sela3 100
Rsela4 logic_low sela4 100
Rsela5 logic_low sela5 100
Rsela6 logic_low sela6 100
Rsela7 logic_low sela7 100
Rsela8 logic_low sela8 100
Rsela9 logic_low sela9 100
Rsela10 logic_low sela10 100
Rsela11 logic_low sela11 100
Rsela12 logic_low sela12 100
Rsela13 logic_low sela13 100
Rsela14 logic_low sela14 100
Rsela15 logic_low sela15 100
Rselb0 logic_low selb0 100
Rselb1 logic_low selb1 100
Rselb2 logic_low selb2 100
Rselb3 logic_low selb3 100
Rselb4 logic_low selb4 100
Rselb5 logic_low selb5 100
Rselb6 logic_low selb6 100
Rselb7 logic_low selb7 100
Rselb8 logic_low selb8 100
Rselb9 logic_low selb9 100
Rselb10 logic_low selb10 100
Rselb11 logic_low selb11 100
Rselb12 logic_low selb12 100
Rselb13 logic_low selb13 100
Rselb14 logic_low selb14 100
Rselb15 logic_low selb15 100

* TRIM BITS
* Bit k of every MSB's trim code comes from source Vbit<k>, set for each operating point.
Vbit0 bit0_s 0 0
Vbit1 bit1_s 0 0
Vbit2 bit2_s 0 0
Vbit3 bit3_s 0 0
Rtrim0 bit0_s trim0 100
Rtrim1 bit1_s trim1 100
Rtrim2 bit2_s trim2 100
Rtrim3 bit3_s trim3 100
Rtrim4 bit0_s trim4 100
Rtrim5 bit1_s trim5 100
Rtrim6 bit2_s trim6 100
Rtrim7 bit3_s trim7 100
Rtrim8 bit0_s trim8 100
Rtrim9 bit1_s trim9 100
Rtrim10 bit2_s trim10 100
Rtrim11 bit3_s trim11 100
Rtrim12 bit0_s trim12 100
Rtrim13 bit1_s trim13 100
Rtrim14 bit2_s trim14 100
Rtrim15 bit3_s trim15 100
Rtrim16 bit0_s trim16 100
Rtrim17 bit1_s trim17 100
Rtrim18 bit2_s trim18 100
Rtrim19 bit3_s trim19 100
Rtrim20 bit0_s trim20 100
Rtrim21 bit1_s trim21 100
Rtrim22 bit2_s trim22 100
Rtrim23 bit3_s trim23 100
Rtrim24 bit0_s trim24 100
Rtrim25 bit1_s trim25 100
Rtrim26 bit2_s trim26 100
Rtrim27 bit3_s trim27 100
Rtrim28 bit0_s trim28 100
Rtrim29 bit1_s trim29 100
Rtrim30 bit2_s trim30 100
Rtrim31 bit3_s trim31 100
Rtrim32 bit0_s trim32 100
Rtrim33 bit1_s trim33 100
Rtrim34 bit2_s trim34 100
Rtrim35 bit3_s trim35 100
Rtrim36 bit0_s trim36 100
Rtrim37 bit1_s trim37 100
Rtrim38 bit2_s trim38 100
Rtrim39 bit3_s trim39 100
Rtrim40 bit0_s trim40 100
Rtrim41 bit1_s trim41 100
Rtrim42 bit2_s trim42 100
Rtrim43 bit3_s trim43 100
Rtrim44 bit0_s trim44 100
Rtrim45 bit1_s trim45 100
Rtrim46 bit2_s trim46 100
Rtrim47 bit3_s trim47 100
Rtrim48 bit0_s trim48 100
Rtrim49 bit1_s trim49 100
Rtrim50 bit2_s trim50 100
Rtrim51 bit3_s trim51 100
Rtrim52 bit0_s trim52 100
Rtrim53 bit1_s trim53 100
Rtrim54 bit2_s trim54 100
Rtrim55 bit3_s trim55 100
Rtrim56 bit0_s trim56 100
Rtrim57 bit1_s trim57 100
Rtrim58 bit2_s trim58 100
Rtrim59 bit3_s trim59 100

* ARRAY
Xarray sum cala calb vdd 0 vsw vbn vcn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 sela0 sela1 sela2 sela3
+ sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selb0 selb1 selb2
+ selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 trim0 trim1
+ trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16
+ trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58
+ trim59 sol_array

.control
set num_threads=1
let lsb = 31.25u
let current = vector(3)
* trim codes 0, 7 and 8 in every MSB
alter Vbit0 dc = 0
alter Vbit1 dc = 0
alter Vbit2 dc = 0
alter Vbit3 dc = 0
op
let current[0] = -i(vsum)
alter Vbit0 dc = 1.8
alter Vbit1 dc = 1.8
alter Vbit2 dc = 1.8
alter Vbit3 dc = 0
op
let current[1] = -i(vsum)
alter Vbit0 dc = 0
alter Vbit1 dc = 0
alter Vbit2 dc = 0
alter Vbit3 dc = 1.8
op
let current[2] = -i(vsum)
let step_7_to_8_lsb = (current[2] - current[1]) / lsb / 15
let code_7_lsb = (current[1] - current[0]) / lsb / 15
echo "step_7_to_8_lsb = $&step_7_to_8_lsb"
echo "code_7_lsb = $&code_7_lsb"
.endc
.end
