sol_array code step from 0 to 255 and back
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
Vcala cala 0 0.55
Vcalb calb 0 0.55

* CODE STEP AT TRIM CODE 8
Vcode logic_code 0 pwl(0 0 50n 0 50.2n {vdd} 350n {vdd} 350.2n 0)
Vlogic_high logic_high 0 {vdd}
Vlogic_low logic_low 0 0
Rtherm0 logic_code therm0 100
Rtherm1 logic_code therm1 100
Rtherm2 logic_code therm2 100
Rtherm3 logic_code therm3 100
Rtherm4 logic_code therm4 100
Rtherm5 logic_code therm5 100
Rtherm6 logic_code therm6 100
Rtherm7 logic_code therm7 100
Rtherm8 logic_code therm8 100
Rtherm9 logic_code therm9 100
Rtherm10 logic_code therm10 100
Rtherm11 logic_code therm11 100
Rtherm12 logic_code therm12 100
Rtherm13 logic_code therm13 100
Rtherm14 logic_code therm14 100
Rbin0 logic_code bin0 100
Rbin1 logic_code bin1 100
Rbin2 logic_code bin2 100
Rbin3 logic_code bin3 100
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
Rtrim0 logic_low trim0 100
Rtrim1 logic_low trim1 100
Rtrim2 logic_low trim2 100
Rtrim3 logic_high trim3 100
Rtrim4 logic_low trim4 100
Rtrim5 logic_low trim5 100
Rtrim6 logic_low trim6 100
Rtrim7 logic_high trim7 100
Rtrim8 logic_low trim8 100
Rtrim9 logic_low trim9 100
Rtrim10 logic_low trim10 100
Rtrim11 logic_high trim11 100
Rtrim12 logic_low trim12 100
Rtrim13 logic_low trim13 100
Rtrim14 logic_low trim14 100
Rtrim15 logic_high trim15 100
Rtrim16 logic_low trim16 100
Rtrim17 logic_low trim17 100
Rtrim18 logic_low trim18 100
Rtrim19 logic_high trim19 100
Rtrim20 logic_low trim20 100
Rtrim21 logic_low trim21 100
Rtrim22 logic_low trim22 100
Rtrim23 logic_high trim23 100
Rtrim24 logic_low trim24 100
Rtrim25 logic_low trim25 100
Rtrim26 logic_low trim26 100
Rtrim27 logic_high trim27 100
Rtrim28 logic_low trim28 100
Rtrim29 logic_low trim29 100
Rtrim30 logic_low trim30 100
Rtrim31 logic_high trim31 100
Rtrim32 logic_low trim32 100
Rtrim33 logic_low trim33 100
Rtrim34 logic_low trim34 100
Rtrim35 logic_high trim35 100
Rtrim36 logic_low trim36 100
Rtrim37 logic_low trim37 100
Rtrim38 logic_low trim38 100
Rtrim39 logic_high trim39 100
Rtrim40 logic_low trim40 100
Rtrim41 logic_low trim41 100
Rtrim42 logic_low trim42 100
Rtrim43 logic_high trim43 100
Rtrim44 logic_low trim44 100
Rtrim45 logic_low trim45 100
Rtrim46 logic_low trim46 100
Rtrim47 logic_high trim47 100
Rtrim48 logic_low trim48 100
Rtrim49 logic_low trim49 100
Rtrim50 logic_low trim50 100
Rtrim51 logic_high trim51 100
Rtrim52 logic_low trim52 100
Rtrim53 logic_low trim53 100
Rtrim54 logic_low trim54 100
Rtrim55 logic_high trim55 100
Rtrim56 logic_low trim56 100
Rtrim57 logic_low trim57 100
Rtrim58 logic_low trim58 100
Rtrim59 logic_high trim59 100

Xarray sum cala calb vdd 0 vsw vbn vcn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 sela0 sela1 sela2 sela3 sela4
+ sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 trim0 trim1 trim2
+ trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17
+ trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45
+ trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 sol_array

.control
save v(vsw) v(vbn) v(vcn) i(vsum)
tran 50p 450n
let isum = -i(vsum)/31.25u
meas tran full_scale avg isum from=330n to=350n
meas tran zero_scale avg isum from=430n to=450n
meas tran at_50ns find isum at=100n
meas tran at_100ns find isum at=150n
meas tran at_200ns find isum at=250n
let error_50ns = at_50ns - full_scale
let error_100ns = at_100ns - full_scale
let error_200ns = at_200ns - full_scale
meas tran vsw_initial find v(vsw) at=45n
meas tran vsw_min min v(vsw) from=45n to=350n
meas tran vcn_initial find v(vcn) at=45n
meas tran vcn_min min v(vcn) from=45n to=350n
meas tran vbn_initial find v(vbn) at=45n
meas tran vbn_min min v(vbn) from=45n to=350n
let vsw_droop = vsw_initial - vsw_min
let vcn_droop = vcn_initial - vcn_min
let vbn_droop = vbn_initial - vbn_min
print full_scale zero_scale error_50ns error_100ns error_200ns vsw_droop vcn_droop vbn_droop
.endc
.end
