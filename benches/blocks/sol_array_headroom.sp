sol_array full-scale headroom at the slow corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/sol_bias.spice
.include spice/sol_msb.spice
.include spice/sol_lsb.spice
.include spice/sol_ref.spice
.include spice/sol_drv.spice
.include spice/sol_array.spice
.include benches/lib/reference.spice
.param vdd=1.71
.temp -20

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

* CODE 255 AT TRIM CODE 8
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
Rbin0 logic_high bin0 100
Rbin1 logic_high bin1 100
Rbin2 logic_high bin2 100
Rbin3 logic_high bin3 100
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
op
let full_scale = -i(vsum)/31.25u
let vdd_current = -i(vdd)
print full_scale vdd_current v(vbn) v(vcn) v(vsw)
dc Vsum 0.55 1.1 0.55
let isum = -i(vsum)
let headroom_ratio = isum[0]/isum[1]
let full_scale_055 = isum[0]/31.25u
let full_scale_110 = isum[1]/31.25u
print full_scale_055 full_scale_110 headroom_ratio
.endc
.end
