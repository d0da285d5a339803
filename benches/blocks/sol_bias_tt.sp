sol_bias start-up and VBN loop gain at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sol_bias.spice
.include spice/sol_msb.spice
.include spice/sol_lsb.spice
.include spice/sol_ref.spice
.param vdd=1.8
.temp 27

* SUPPLY
Vdd vdd 0 {vdd}

* START-UP
* EN rises at 100 ns. Every source of the array is on SUM at trim code 8, with the wiring of sol_array.
* The 1 pF on IREF stands for the pin, as in the whole-DAC benches, and the crossover depends on it.
Iref vdd iref 31.25u
Rref vdd iref 10Meg
Cref iref 0 1p
Ven en 0 pwl(0 0 100n 0 100.5n {vdd})
Xbias vdd 0 iref en vbn vcn vsw irep sol_bias
Xmsb0 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb1 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb2 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb3 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb4 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb5 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb6 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb7 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb8 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb9 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb10 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb11 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb12 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb13 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb14 sum vdd cal cal vbn vcn vsw 0 0 0 0 0 0 vdd 0 sol_msb
Xlsb sum vdd vbn vcn vsw vsw vsw vsw 0 0 0 0 0 sol_lsb
Xref vdd cal cal vbn vcn vsw 0 0 0 sol_ref
Vsum sum 0 0.8
Vcal cal 0 0.8
Virep irep 0 0.6
Cvbn vbn 0 300f
Cvcn vcn 0 300f
Cvsw vsw 0 400f

* LOOP GAIN
* A copy of sol_bias with the VBN follower's gate brought out, so a series source can be placed
* between IREF and that gate. The copy must be kept equal to xschem/sol_bias.sch.
.subckt sol_bias_open VDD VSS IREF EN VBN VCN VSW IREP GATE
XM1 X1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 Y1 VCN X1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM21 IREF VSW Y1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 VDD GATE VBN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM20 IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM6 PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM8 VSW PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM9 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM10 VSW VSW YR VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM11 YR VSW VSS VSS sky130_fd_pr__nfet_01v8 L=1.1 W=1.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM12 X3 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM13 IREP VCN X3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM14 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM15 VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM16 VSW ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM17 PB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP18 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN18 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 IREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2 VCN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC3 VCN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC4 VCN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC5 VCN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC6 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC7 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC8 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC9 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC10 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC11 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC12 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC13 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC14 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC15 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
Iref_l vdd iref_l 31.25u
Rref_l vdd iref_l 10Meg
Cref_l iref_l 0 1p
Ven_l en_l 0 {vdd}
Vinj gate_l iref_l dc 0 ac 1
Xopen vdd 0 iref_l en_l vbn_l vcn_l vsw_l irep_l gate_l sol_bias_open
Xmsb0_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb1_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb2_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb3_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb4_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb5_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb6_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb7_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb8_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb9_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb10_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb11_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb12_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb13_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xmsb14_l sum_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 0 0 0 vdd 0 sol_msb
Xlsb_l sum_l vdd vbn_l vcn_l vsw_l vsw_l vsw_l vsw_l 0 0 0 0 0 sol_lsb
Xref_l vdd cal_l cal_l vbn_l vcn_l vsw_l 0 0 0 sol_ref
Vsum_l sum_l 0 0.8
Vcal_l cal_l 0 0.8
Virep_l irep_l 0 0.6
Cvbn_l vbn_l 0 300f
Cvcn_l vcn_l 0 300f
Cvsw_l vsw_l 0 400f

.control
op
let irep_lsb = -i(virep_l)/31.25u
print v(iref_l) v(vbn_l) v(vcn_l) v(vsw_l) irep_lsb

ac dec 40 1k 1G
let loop = -v(iref_l)/v(gate_l)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let margin_deg = 180 + phase_deg
print margin_deg

tran 0.2n 2u 0 1n
meas tran vbn_end avg v(vbn) from=1.9u to=2u
meas tran vcn_end avg v(vcn) from=1.9u to=2u
meas tran vsw_end avg v(vsw) from=1.9u to=2u
meas tran vbn_peak max v(vbn) from=100n to=2u
meas tran iref_peak max v(iref) from=100n to=2u
let vbn_error = abs(v(vbn) - vbn_end)
let vcn_error = abs(v(vcn) - vcn_end)
let vsw_error = abs(v(vsw) - vsw_end)
meas tran vbn_ready when vbn_error=0.2m fall=last
meas tran vcn_ready when vcn_error=2m fall=last
meas tran vsw_ready when vsw_error=5m fall=last
let sum_lsb = -i(vsum)/31.25u
meas tran sum_end avg sum_lsb from=1.9u to=2u
meas tran sum_at_1u find sum_lsb at=1u
.endc
.end
