sol_array matching of the reference, binary section, MSBs and trims
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.include spice/sol_bias.spice
.include spice/sol_msb.spice
.include spice/sol_lsb.spice
.include spice/sol_ref.spice
.include benches/lib/reference.spice
.param vdd=1.8 vsum=0.8
.temp 27

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vref ref_s 0 {vdd}
Xreference ref_s iref 0 reference
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Xbias vdd 0 iref en vbn vcn vsw irep sol_bias
Virep irep 0 0.6
Vcal cal 0 0.8

* TRIM CODES
Vtrim_high thigh 0 {vdd}
Vtrim_low tlow 0 0

* SAMPLES
* Every instance draws its own mismatch, so each copy below is one independent sample.
Xref0 vdd ref0 cal vbn vcn vsw 0 0 0 sol_ref
Vref0 ref0 0 {vsum}
Xlsb0 bin0 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin0 bin0 0 {vsum}
Xmsb0 msb0 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb0 msb0 0 {vsum}
Xmsb1 msb1 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb1 msb1 0 {vsum}
Xmsb2 msb2 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb2 msb2 0 {vsum}

Xref1 vdd ref1 cal vbn vcn vsw 0 0 0 sol_ref
Vref1 ref1 0 {vsum}
Xlsb1 bin1 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin1 bin1 0 {vsum}
Xmsb3 msb3 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb3 msb3 0 {vsum}
Xmsb4 msb4 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb4 msb4 0 {vsum}
Xmsb5 msb5 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb5 msb5 0 {vsum}

Xref2 vdd ref2 cal vbn vcn vsw 0 0 0 sol_ref
Vref2 ref2 0 {vsum}
Xlsb2 bin2 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin2 bin2 0 {vsum}
Xmsb6 msb6 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb6 msb6 0 {vsum}
Xmsb7 msb7 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb7 msb7 0 {vsum}
Xmsb8 msb8 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb8 msb8 0 {vsum}

Xref3 vdd ref3 cal vbn vcn vsw 0 0 0 sol_ref
Vref3 ref3 0 {vsum}
Xlsb3 bin3 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin3 bin3 0 {vsum}
Xmsb9 msb9 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb9 msb9 0 {vsum}
Xmsb10 msb10 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb10 msb10 0 {vsum}
Xmsb11 msb11 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb11 msb11 0 {vsum}

Xref4 vdd ref4 cal vbn vcn vsw 0 0 0 sol_ref
Vref4 ref4 0 {vsum}
Xlsb4 bin4 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin4 bin4 0 {vsum}
Xmsb12 msb12 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb12 msb12 0 {vsum}
Xmsb13 msb13 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb13 msb13 0 {vsum}
Xmsb14 msb14 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb14 msb14 0 {vsum}

Xref5 vdd ref5 cal vbn vcn vsw 0 0 0 sol_ref
Vref5 ref5 0 {vsum}
Xlsb5 bin5 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin5 bin5 0 {vsum}
Xmsb15 msb15 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb15 msb15 0 {vsum}
Xmsb16 msb16 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb16 msb16 0 {vsum}
Xmsb17 msb17 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb17 msb17 0 {vsum}

Xref6 vdd ref6 cal vbn vcn vsw 0 0 0 sol_ref
Vref6 ref6 0 {vsum}
Xlsb6 bin6 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin6 bin6 0 {vsum}
Xmsb18 msb18 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb18 msb18 0 {vsum}
Xmsb19 msb19 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb19 msb19 0 {vsum}
Xmsb20 msb20 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb20 msb20 0 {vsum}

Xref7 vdd ref7 cal vbn vcn vsw 0 0 0 sol_ref
Vref7 ref7 0 {vsum}
Xlsb7 bin7 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin7 bin7 0 {vsum}
Xmsb21 msb21 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb21 msb21 0 {vsum}
Xmsb22 msb22 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb22 msb22 0 {vsum}
Xmsb23 msb23 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb23 msb23 0 {vsum}

Xref8 vdd ref8 cal vbn vcn vsw 0 0 0 sol_ref
Vref8 ref8 0 {vsum}
Xlsb8 bin8 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin8 bin8 0 {vsum}
Xmsb24 msb24 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb24 msb24 0 {vsum}
Xmsb25 msb25 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb25 msb25 0 {vsum}
Xmsb26 msb26 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb26 msb26 0 {vsum}

Xref9 vdd ref9 cal vbn vcn vsw 0 0 0 sol_ref
Vref9 ref9 0 {vsum}
Xlsb9 bin9 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin9 bin9 0 {vsum}
Xmsb27 msb27 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb27 msb27 0 {vsum}
Xmsb28 msb28 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb28 msb28 0 {vsum}
Xmsb29 msb29 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb29 msb29 0 {vsum}

Xref10 vdd ref10 cal vbn vcn vsw 0 0 0 sol_ref
Vref10 ref10 0 {vsum}
Xlsb10 bin10 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin10 bin10 0 {vsum}
Xmsb30 msb30 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb30 msb30 0 {vsum}
Xmsb31 msb31 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb31 msb31 0 {vsum}
Xmsb32 msb32 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb32 msb32 0 {vsum}

Xref11 vdd ref11 cal vbn vcn vsw 0 0 0 sol_ref
Vref11 ref11 0 {vsum}
Xlsb11 bin11 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin11 bin11 0 {vsum}
Xmsb33 msb33 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb33 msb33 0 {vsum}
Xmsb34 msb34 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb34 msb34 0 {vsum}
Xmsb35 msb35 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb35 msb35 0 {vsum}

Xref12 vdd ref12 cal vbn vcn vsw 0 0 0 sol_ref
Vref12 ref12 0 {vsum}
Xlsb12 bin12 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin12 bin12 0 {vsum}
Xmsb36 msb36 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb36 msb36 0 {vsum}
Xmsb37 msb37 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb37 msb37 0 {vsum}
Xmsb38 msb38 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb38 msb38 0 {vsum}

Xref13 vdd ref13 cal vbn vcn vsw 0 0 0 sol_ref
Vref13 ref13 0 {vsum}
Xlsb13 bin13 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin13 bin13 0 {vsum}
Xmsb39 msb39 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb39 msb39 0 {vsum}
Xmsb40 msb40 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb40 msb40 0 {vsum}
Xmsb41 msb41 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb41 msb41 0 {vsum}

Xref14 vdd ref14 cal vbn vcn vsw 0 0 0 sol_ref
Vref14 ref14 0 {vsum}
Xlsb14 bin14 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin14 bin14 0 {vsum}
Xmsb42 msb42 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb42 msb42 0 {vsum}
Xmsb43 msb43 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb43 msb43 0 {vsum}
Xmsb44 msb44 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb44 msb44 0 {vsum}

Xref15 vdd ref15 cal vbn vcn vsw 0 0 0 sol_ref
Vref15 ref15 0 {vsum}
Xlsb15 bin15 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin15 bin15 0 {vsum}
Xmsb45 msb45 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb45 msb45 0 {vsum}
Xmsb46 msb46 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb46 msb46 0 {vsum}
Xmsb47 msb47 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb47 msb47 0 {vsum}

Xref16 vdd ref16 cal vbn vcn vsw 0 0 0 sol_ref
Vref16 ref16 0 {vsum}
Xlsb16 bin16 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin16 bin16 0 {vsum}
Xmsb48 msb48 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb48 msb48 0 {vsum}
Xmsb49 msb49 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb49 msb49 0 {vsum}
Xmsb50 msb50 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb50 msb50 0 {vsum}

Xref17 vdd ref17 cal vbn vcn vsw 0 0 0 sol_ref
Vref17 ref17 0 {vsum}
Xlsb17 bin17 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin17 bin17 0 {vsum}
Xmsb51 msb51 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb51 msb51 0 {vsum}
Xmsb52 msb52 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb52 msb52 0 {vsum}
Xmsb53 msb53 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb53 msb53 0 {vsum}

Xref18 vdd ref18 cal vbn vcn vsw 0 0 0 sol_ref
Vref18 ref18 0 {vsum}
Xlsb18 bin18 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin18 bin18 0 {vsum}
Xmsb54 msb54 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb54 msb54 0 {vsum}
Xmsb55 msb55 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb55 msb55 0 {vsum}
Xmsb56 msb56 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb56 msb56 0 {vsum}

Xref19 vdd ref19 cal vbn vcn vsw 0 0 0 sol_ref
Vref19 ref19 0 {vsum}
Xlsb19 bin19 vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vbin19 bin19 0 {vsum}
Xmsb57 msb57 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb57 msb57 0 {vsum}
Xmsb58 msb58 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb58 msb58 0 {vsum}
Xmsb59 msb59 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vmsb59 msb59 0 {vsum}

.control
let lsb = 31.25u
let ref = vector(20)
let binary = vector(20)
let msb = vector(60)
let spread = vector(60)
let step = vector(60)
op
let ref[0] = -i(vref0)/lsb
let binary[0] = -i(vbin0)/lsb
let msb[0] = -i(vmsb0)/lsb
let spread[0] = msb[0] - ref[0]
let msb[1] = -i(vmsb1)/lsb
let spread[1] = msb[1] - ref[0]
let msb[2] = -i(vmsb2)/lsb
let spread[2] = msb[2] - ref[0]
let ref[1] = -i(vref1)/lsb
let binary[1] = -i(vbin1)/lsb
let msb[3] = -i(vmsb3)/lsb
let spread[3] = msb[3] - ref[1]
let msb[4] = -i(vmsb4)/lsb
let spread[4] = msb[4] - ref[1]
let msb[5] = -i(vmsb5)/lsb
let spread[5] = msb[5] - ref[1]
let ref[2] = -i(vref2)/lsb
let binary[2] = -i(vbin2)/lsb
let msb[6] = -i(vmsb6)/lsb
let spread[6] = msb[6] - ref[2]
let msb[7] = -i(vmsb7)/lsb
let spread[7] = msb[7] - ref[2]
let msb[8] = -i(vmsb8)/lsb
let spread[8] = msb[8] - ref[2]
let ref[3] = -i(vref3)/lsb
let binary[3] = -i(vbin3)/lsb
let msb[9] = -i(vmsb9)/lsb
let spread[9] = msb[9] - ref[3]
let msb[10] = -i(vmsb10)/lsb
let spread[10] = msb[10] - ref[3]
let msb[11] = -i(vmsb11)/lsb
let spread[11] = msb[11] - ref[3]
let ref[4] = -i(vref4)/lsb
let binary[4] = -i(vbin4)/lsb
let msb[12] = -i(vmsb12)/lsb
let spread[12] = msb[12] - ref[4]
let msb[13] = -i(vmsb13)/lsb
let spread[13] = msb[13] - ref[4]
let msb[14] = -i(vmsb14)/lsb
let spread[14] = msb[14] - ref[4]
let ref[5] = -i(vref5)/lsb
let binary[5] = -i(vbin5)/lsb
let msb[15] = -i(vmsb15)/lsb
let spread[15] = msb[15] - ref[5]
let msb[16] = -i(vmsb16)/lsb
let spread[16] = msb[16] - ref[5]
let msb[17] = -i(vmsb17)/lsb
let spread[17] = msb[17] - ref[5]
let ref[6] = -i(vref6)/lsb
let binary[6] = -i(vbin6)/lsb
let msb[18] = -i(vmsb18)/lsb
let spread[18] = msb[18] - ref[6]
let msb[19] = -i(vmsb19)/lsb
let spread[19] = msb[19] - ref[6]
let msb[20] = -i(vmsb20)/lsb
let spread[20] = msb[20] - ref[6]
let ref[7] = -i(vref7)/lsb
let binary[7] = -i(vbin7)/lsb
let msb[21] = -i(vmsb21)/lsb
let spread[21] = msb[21] - ref[7]
let msb[22] = -i(vmsb22)/lsb
let spread[22] = msb[22] - ref[7]
let msb[23] = -i(vmsb23)/lsb
let spread[23] = msb[23] - ref[7]
let ref[8] = -i(vref8)/lsb
let binary[8] = -i(vbin8)/lsb
let msb[24] = -i(vmsb24)/lsb
let spread[24] = msb[24] - ref[8]
let msb[25] = -i(vmsb25)/lsb
let spread[25] = msb[25] - ref[8]
let msb[26] = -i(vmsb26)/lsb
let spread[26] = msb[26] - ref[8]
let ref[9] = -i(vref9)/lsb
let binary[9] = -i(vbin9)/lsb
let msb[27] = -i(vmsb27)/lsb
let spread[27] = msb[27] - ref[9]
let msb[28] = -i(vmsb28)/lsb
let spread[28] = msb[28] - ref[9]
let msb[29] = -i(vmsb29)/lsb
let spread[29] = msb[29] - ref[9]
let ref[10] = -i(vref10)/lsb
let binary[10] = -i(vbin10)/lsb
let msb[30] = -i(vmsb30)/lsb
let spread[30] = msb[30] - ref[10]
let msb[31] = -i(vmsb31)/lsb
let spread[31] = msb[31] - ref[10]
let msb[32] = -i(vmsb32)/lsb
let spread[32] = msb[32] - ref[10]
let ref[11] = -i(vref11)/lsb
let binary[11] = -i(vbin11)/lsb
let msb[33] = -i(vmsb33)/lsb
let spread[33] = msb[33] - ref[11]
let msb[34] = -i(vmsb34)/lsb
let spread[34] = msb[34] - ref[11]
let msb[35] = -i(vmsb35)/lsb
let spread[35] = msb[35] - ref[11]
let ref[12] = -i(vref12)/lsb
let binary[12] = -i(vbin12)/lsb
let msb[36] = -i(vmsb36)/lsb
let spread[36] = msb[36] - ref[12]
let msb[37] = -i(vmsb37)/lsb
let spread[37] = msb[37] - ref[12]
let msb[38] = -i(vmsb38)/lsb
let spread[38] = msb[38] - ref[12]
let ref[13] = -i(vref13)/lsb
let binary[13] = -i(vbin13)/lsb
let msb[39] = -i(vmsb39)/lsb
let spread[39] = msb[39] - ref[13]
let msb[40] = -i(vmsb40)/lsb
let spread[40] = msb[40] - ref[13]
let msb[41] = -i(vmsb41)/lsb
let spread[41] = msb[41] - ref[13]
let ref[14] = -i(vref14)/lsb
let binary[14] = -i(vbin14)/lsb
let msb[42] = -i(vmsb42)/lsb
let spread[42] = msb[42] - ref[14]
let msb[43] = -i(vmsb43)/lsb
let spread[43] = msb[43] - ref[14]
let msb[44] = -i(vmsb44)/lsb
let spread[44] = msb[44] - ref[14]
let ref[15] = -i(vref15)/lsb
let binary[15] = -i(vbin15)/lsb
let msb[45] = -i(vmsb45)/lsb
let spread[45] = msb[45] - ref[15]
let msb[46] = -i(vmsb46)/lsb
let spread[46] = msb[46] - ref[15]
let msb[47] = -i(vmsb47)/lsb
let spread[47] = msb[47] - ref[15]
let ref[16] = -i(vref16)/lsb
let binary[16] = -i(vbin16)/lsb
let msb[48] = -i(vmsb48)/lsb
let spread[48] = msb[48] - ref[16]
let msb[49] = -i(vmsb49)/lsb
let spread[49] = msb[49] - ref[16]
let msb[50] = -i(vmsb50)/lsb
let spread[50] = msb[50] - ref[16]
let ref[17] = -i(vref17)/lsb
let binary[17] = -i(vbin17)/lsb
let msb[51] = -i(vmsb51)/lsb
let spread[51] = msb[51] - ref[17]
let msb[52] = -i(vmsb52)/lsb
let spread[52] = msb[52] - ref[17]
let msb[53] = -i(vmsb53)/lsb
let spread[53] = msb[53] - ref[17]
let ref[18] = -i(vref18)/lsb
let binary[18] = -i(vbin18)/lsb
let msb[54] = -i(vmsb54)/lsb
let spread[54] = msb[54] - ref[18]
let msb[55] = -i(vmsb55)/lsb
let spread[55] = msb[55] - ref[18]
let msb[56] = -i(vmsb56)/lsb
let spread[56] = msb[56] - ref[18]
let ref[19] = -i(vref19)/lsb
let binary[19] = -i(vbin19)/lsb
let msb[57] = -i(vmsb57)/lsb
let spread[57] = msb[57] - ref[19]
let msb[58] = -i(vmsb58)/lsb
let spread[58] = msb[58] - ref[19]
let msb[59] = -i(vmsb59)/lsb
let spread[59] = msb[59] - ref[19]

* TRIM CODE 7
alter Vtrim_high dc=0
alter Vtrim_low dc=1.8
op
let step[0] = msb[0] + i(vmsb0)/lsb
let step[1] = msb[1] + i(vmsb1)/lsb
let step[2] = msb[2] + i(vmsb2)/lsb
let step[3] = msb[3] + i(vmsb3)/lsb
let step[4] = msb[4] + i(vmsb4)/lsb
let step[5] = msb[5] + i(vmsb5)/lsb
let step[6] = msb[6] + i(vmsb6)/lsb
let step[7] = msb[7] + i(vmsb7)/lsb
let step[8] = msb[8] + i(vmsb8)/lsb
let step[9] = msb[9] + i(vmsb9)/lsb
let step[10] = msb[10] + i(vmsb10)/lsb
let step[11] = msb[11] + i(vmsb11)/lsb
let step[12] = msb[12] + i(vmsb12)/lsb
let step[13] = msb[13] + i(vmsb13)/lsb
let step[14] = msb[14] + i(vmsb14)/lsb
let step[15] = msb[15] + i(vmsb15)/lsb
let step[16] = msb[16] + i(vmsb16)/lsb
let step[17] = msb[17] + i(vmsb17)/lsb
let step[18] = msb[18] + i(vmsb18)/lsb
let step[19] = msb[19] + i(vmsb19)/lsb
let step[20] = msb[20] + i(vmsb20)/lsb
let step[21] = msb[21] + i(vmsb21)/lsb
let step[22] = msb[22] + i(vmsb22)/lsb
let step[23] = msb[23] + i(vmsb23)/lsb
let step[24] = msb[24] + i(vmsb24)/lsb
let step[25] = msb[25] + i(vmsb25)/lsb
let step[26] = msb[26] + i(vmsb26)/lsb
let step[27] = msb[27] + i(vmsb27)/lsb
let step[28] = msb[28] + i(vmsb28)/lsb
let step[29] = msb[29] + i(vmsb29)/lsb
let step[30] = msb[30] + i(vmsb30)/lsb
let step[31] = msb[31] + i(vmsb31)/lsb
let step[32] = msb[32] + i(vmsb32)/lsb
let step[33] = msb[33] + i(vmsb33)/lsb
let step[34] = msb[34] + i(vmsb34)/lsb
let step[35] = msb[35] + i(vmsb35)/lsb
let step[36] = msb[36] + i(vmsb36)/lsb
let step[37] = msb[37] + i(vmsb37)/lsb
let step[38] = msb[38] + i(vmsb38)/lsb
let step[39] = msb[39] + i(vmsb39)/lsb
let step[40] = msb[40] + i(vmsb40)/lsb
let step[41] = msb[41] + i(vmsb41)/lsb
let step[42] = msb[42] + i(vmsb42)/lsb
let step[43] = msb[43] + i(vmsb43)/lsb
let step[44] = msb[44] + i(vmsb44)/lsb
let step[45] = msb[45] + i(vmsb45)/lsb
let step[46] = msb[46] + i(vmsb46)/lsb
let step[47] = msb[47] + i(vmsb47)/lsb
let step[48] = msb[48] + i(vmsb48)/lsb
let step[49] = msb[49] + i(vmsb49)/lsb
let step[50] = msb[50] + i(vmsb50)/lsb
let step[51] = msb[51] + i(vmsb51)/lsb
let step[52] = msb[52] + i(vmsb52)/lsb
let step[53] = msb[53] + i(vmsb53)/lsb
let step[54] = msb[54] + i(vmsb54)/lsb
let step[55] = msb[55] + i(vmsb55)/lsb
let step[56] = msb[56] + i(vmsb56)/lsb
let step[57] = msb[57] + i(vmsb57)/lsb
let step[58] = msb[58] + i(vmsb58)/lsb
let step[59] = msb[59] + i(vmsb59)/lsb

* STATISTICS
let ref_error = ref - binary*16/15
let ref_error_mean = mean(ref_error)
let ref_error_sigma = sqrt(mean((ref_error - ref_error_mean)^2))
let binary_mean = mean(binary)
let binary_sigma = sqrt(mean((binary - binary_mean)^2))
let msb_mean = mean(msb)
let msb_sigma = sqrt(mean((msb - msb_mean)^2))
let spread_mean = mean(spread)
let spread_sigma = sqrt(mean((spread - spread_mean)^2))
let step_mean = mean(step)
let step_sigma = sqrt(mean((step - step_mean)^2))
let step_min = vecmin(step)
print ref_error_mean ref_error_sigma binary_mean binary_sigma msb_mean msb_sigma
print spread_mean spread_sigma step_mean step_sigma step_min
.endc
.end
