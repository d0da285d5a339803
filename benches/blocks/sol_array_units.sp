sol_array unit currents at trim code 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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

* TRIM CODE 8
Vtrim_high thigh 0 {vdd}
Vtrim_low tlow 0 0

* MSBS
Xmsb0 sum0 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum0 sum0 0 {vsum}
Xmsb1 sum1 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum1 sum1 0 {vsum}
Xmsb2 sum2 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum2 sum2 0 {vsum}
Xmsb3 sum3 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum3 sum3 0 {vsum}
Xmsb4 sum4 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum4 sum4 0 {vsum}
Xmsb5 sum5 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum5 sum5 0 {vsum}
Xmsb6 sum6 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum6 sum6 0 {vsum}
Xmsb7 sum7 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum7 sum7 0 {vsum}
Xmsb8 sum8 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum8 sum8 0 {vsum}
Xmsb9 sum9 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum9 sum9 0 {vsum}
Xmsb10 sum10 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum10 sum10 0 {vsum}
Xmsb11 sum11 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum11 sum11 0 {vsum}
Xmsb12 sum12 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum12 sum12 0 {vsum}
Xmsb13 sum13 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum13 sum13 0 {vsum}
Xmsb14 sum14 vdd cal cal vbn vcn vsw 0 0 0 tlow tlow tlow thigh 0 sol_msb
Vsum14 sum14 0 {vsum}

* BINARY BITS
Xlsb0 bit0 vdd vbn vcn 0 0 0 vsw vsw vsw vsw 0 0 sol_lsb
Vbit0 bit0 0 {vsum}
Xlsb1 bit1 vdd vbn vcn 0 0 vsw 0 vsw vsw 0 vsw 0 sol_lsb
Vbit1 bit1 0 {vsum}
Xlsb2 bit2 vdd vbn vcn 0 vsw 0 0 vsw 0 vsw vsw 0 sol_lsb
Vbit2 bit2 0 {vsum}
Xlsb3 bit3 vdd vbn vcn vsw 0 0 0 0 vsw vsw vsw 0 sol_lsb
Vbit3 bit3 0 {vsum}

* REFERENCE UNIT
Xref vdd refa cal vbn vcn vsw 0 0 0 sol_ref
Vrefa refa 0 {vsum}

.control
op
let lsb = 31.25u
let msb0 = -i(vsum0)/lsb
let msb1 = -i(vsum1)/lsb
let msb2 = -i(vsum2)/lsb
let msb3 = -i(vsum3)/lsb
let msb4 = -i(vsum4)/lsb
let msb5 = -i(vsum5)/lsb
let msb6 = -i(vsum6)/lsb
let msb7 = -i(vsum7)/lsb
let msb8 = -i(vsum8)/lsb
let msb9 = -i(vsum9)/lsb
let msb10 = -i(vsum10)/lsb
let msb11 = -i(vsum11)/lsb
let msb12 = -i(vsum12)/lsb
let msb13 = -i(vsum13)/lsb
let msb14 = -i(vsum14)/lsb
let bit0 = -i(vbit0)/lsb
let bit1 = -i(vbit1)/lsb
let bit2 = -i(vbit2)/lsb
let bit3 = -i(vbit3)/lsb
let ref = -i(vrefa)/lsb
let binary = bit0 + bit1 + bit2 + bit3
let repl = -i(virep)/lsb
print msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
print bit0 bit1 bit2 bit3 binary ref repl
print v(vbn) v(vcn) v(vsw) v(xmsb0.x) v(xmsb0.y) v(xref.x) v(xref.y)

* REPLICA OUTPUT RANGE
dc Virep 0.4 1.8 1.4
let irep_sweep = -i(virep)/31.25u
let irep_040 = irep_sweep[0]
let irep_180 = irep_sweep[1]
print irep_040 irep_180

* POWER-DOWN
alter Ven dc=0
op
let steered = -(i(vsum0) + i(vsum1) + i(vsum2) + i(vsum3) + i(vsum4) + i(vsum5) + i(vsum6) + i(vsum7) + i(vsum8) + i(vsum9) + i(vsum10) + i(vsum11) + i(vsum12) + i(vsum13) + i(vsum14) + i(vbit0) + i(vbit1) + i(vbit2) + i(vbit3) + i(vrefa))
let off_steered = steered
let off_irep = -i(virep)
let off_vdd = -i(vdd)
print off_steered off_irep off_vdd v(vbn) v(vcn) v(vsw) v(iref)
.endc
.end
