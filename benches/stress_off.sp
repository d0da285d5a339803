stress_off: terminal pairs of the stage through power-down from full scale and with VDD at 0 V, output held at VHH
.include $ROOT/spice/sol_array.spice
.include $ROOT/spice/soltrack.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/trim_store.spice
.include $ROOT/benches/lib/dac_tr.spice
.include $ROOT/benches/lib/reference.spice

* SUPPLIES
* VDD falls to 0 V after the DAC is disabled.
Vdd vdd_s 0 pwl(0 {vdd} 1.4u {vdd} 1.5u 0)
Rdd vdd_s vdd 0.1
Vhh vhh_s 0 {vhh}
Rhh vhh_s vhh 0.1

* REFERENCE CURRENT
* The reference supply falls with VDD.
Vref ref_s 0 pwl(0 {vdd} 1.4u {vdd} 1.5u 0)
Xreference ref_s iref 0 reference
Cref iref 0 1p

* CLOCK, RESET AND CONTROL PINS
Vclk clk_s 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 100
Vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 200n 0 200.5n {vdd})
Rrst rst_s rst_n 1k
Ven en_s 0 pwl(0 {vdd} 1.0u {vdd} 1.0005u 0)
Ren en_s en 1k
Vload load_s 0 {vdd}
Rload load_s trim_load 1k

* CODE PINS
Vcode0 code0_s 0 pwl(0 {vdd})
Rcode0 code0_s code0 1k
Vcode1 code1_s 0 pwl(0 {vdd})
Rcode1 code1_s code1 1k
Vcode2 code2_s 0 pwl(0 {vdd})
Rcode2 code2_s code2 1k
Vcode3 code3_s 0 pwl(0 {vdd})
Rcode3 code3_s code3 1k
Vcode4 code4_s 0 pwl(0 {vdd})
Rcode4 code4_s code4 1k
Vcode5 code5_s 0 pwl(0 {vdd})
Rcode5 code5_s code5 1k
Vcode6 code6_s 0 pwl(0 {vdd})
Rcode6 code6_s code6 1k
Vcode7 code7_s 0 pwl(0 {vdd})
Rcode7 code7_s code7 1k

* LOAD AND DAC
Rout vhh out 5
Xdut vdd vhh 0 out iref clk rst_n en trim_load code0 code1 code2 code3 code4 code5 code6 code7 done dac_tr

.csparam vhh_top={vhh}
.csparam vhh_step={vhh / 50}

.save v(xdut.xdac.xcore.xstage.g1) v(xdut.xdac.xcore.xstage.g1_replica) v(xdut.xdac.xcore.xstage.g2) v(xdut.xdac.xcore.xstage.g3) v(xdut.xdac.xcore.xstage.ladder_foot) v(xdut.xdac.xcore.xstage.n1) v(xdut.xdac.xcore.xstage.n2) v(xdut.xdac.xcore.xstage.pass_gate) v(xdut.xdac.xcore.xstage.sum_replica) v(xdut.xdac.xcore.xstage.unit_drain) v(xdut.xdac.xcore.xstage.vbn_local) v(xdut.xdac.xcore.sum) v(xdut.xdac.xcore.irep) v(out) v(vhh) v(vdd)

.control
option klu

tran 0.1n 2.4u 0 1n
meas tran out_min_v min v(out)
let g1 = v(xdut.xdac.xcore.xstage.g1)
let g1_replica = v(xdut.xdac.xcore.xstage.g1_replica)
let g2 = v(xdut.xdac.xcore.xstage.g2)
let g3 = v(xdut.xdac.xcore.xstage.g3)
let ladder_foot = v(xdut.xdac.xcore.xstage.ladder_foot)
let n1 = v(xdut.xdac.xcore.xstage.n1)
let n2 = v(xdut.xdac.xcore.xstage.n2)
let pass_gate = v(xdut.xdac.xcore.xstage.pass_gate)
let sum_replica = v(xdut.xdac.xcore.xstage.sum_replica)
let unit_drain = v(xdut.xdac.xcore.xstage.unit_drain)
let vbn_local = v(xdut.xdac.xcore.xstage.vbn_local)
let sum = v(xdut.xdac.xcore.sum)
let irep = v(xdut.xdac.xcore.irep)
let vss = 0 * v(out)
set wr_singlescale
set wr_vecnames
wrdata stage.txt g1 g1_replica g2 g3 ladder_foot n1 n2 pass_gate sum_replica unit_drain vbn_local sum irep vss out vhh vdd

* STEADY STATE WITH VDD AT 0 V
* The bias network settles over microseconds after VDD falls, so its end state is taken from a DC
* sweep of VHH up to its top with VDD and EN at 0 V, which also covers a VHH ramp too slow to couple.
let off_wave = vector(4)
let off_wave[2] = 1
alter @vdd[pwl] = off_wave
alter @ven[pwl] = off_wave
dc Vhh 0 $&vhh_top $&vhh_step
let g1 = v(xdut.xdac.xcore.xstage.g1)
let g1_replica = v(xdut.xdac.xcore.xstage.g1_replica)
let g2 = v(xdut.xdac.xcore.xstage.g2)
let g3 = v(xdut.xdac.xcore.xstage.g3)
let ladder_foot = v(xdut.xdac.xcore.xstage.ladder_foot)
let n1 = v(xdut.xdac.xcore.xstage.n1)
let n2 = v(xdut.xdac.xcore.xstage.n2)
let pass_gate = v(xdut.xdac.xcore.xstage.pass_gate)
let sum_replica = v(xdut.xdac.xcore.xstage.sum_replica)
let unit_drain = v(xdut.xdac.xcore.xstage.unit_drain)
let vbn_local = v(xdut.xdac.xcore.xstage.vbn_local)
let sum = v(xdut.xdac.xcore.sum)
let irep = v(xdut.xdac.xcore.irep)
let vss = 0 * v(out)
wrdata stage_off.txt g1 g1_replica g2 g3 ladder_foot n1 n2 pass_gate sum_replica unit_drain vbn_local sum irep vss out vhh vdd
.endc
.end
