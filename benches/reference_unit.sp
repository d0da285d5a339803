reference_unit: reference unit against the binary section, nominal devices at tt, 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sol_bias.spice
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

* REFERENCE INTO CALA, ALL FOUR BINARY SOURCES INTO SUM
Xunit vdd unit cal vbn vcn vsw 0 0 0 sol_ref
Vunit unit 0 {vsum}
Xbinary sum vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Vsum sum 0 {vsum}

.control
set num_threads=1
op
let reference_lsb = 15 * i(vunit) / i(vsum)
echo "reference_lsb = $&reference_lsb"
.endc
.end
