stress_step: terminal pairs of the stage during full-scale code steps into the laser model
.include $ROOT/spice/sol_array.spice
.include $ROOT/spice/soltrack.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/trim_store.spice
.include $ROOT/benches/lib/dac_tr.spice
.include $ROOT/benches/lib/reference.spice

* SUPPLIES
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.1
Vhh vhh_s 0 {vhh}
Rhh vhh_s vhh 0.1

* REFERENCE CURRENT
Vref ref_s 0 {vdd}
Xreference ref_s iref 0 reference
Cref iref 0 1p

* CLOCK, RESET AND CONTROL PINS
Vclk clk_s 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 100
Vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 200n 0 200.5n {vdd})
Rrst rst_s rst_n 1k
Ven en_s 0 {vdd}
Ren en_s en 1k
Vload load_s 0 {vdd}
Rload load_s trim_load 1k

* CODE PINS
Vcode0 code0_s 0 pwl(0 0 1000n 0 1000.5n {vdd} 1500n {vdd} 1500.5n 0)
Rcode0 code0_s code0 1k
Vcode1 code1_s 0 pwl(0 0 1000n 0 1000.5n {vdd} 1500n {vdd} 1500.5n 0)
Rcode1 code1_s code1 1k
Vcode2 code2_s 0 pwl(0 0 1000n 0 1000.5n {vdd} 1500n {vdd} 1500.5n 0)
Rcode2 code2_s code2 1k
Vcode3 code3_s 0 pwl(0 0 1000n 0 1000.5n {vdd} 1500n {vdd} 1500.5n 0)
Rcode3 code3_s code3 1k
Vcode4 code4_s 0 pwl(0 0 1000n 0 1000.5n {vdd} 1500n {vdd} 1500.5n 0)
Rcode4 code4_s code4 1k
Vcode5 code5_s 0 pwl(0 0 1000n 0 1000.5n {vdd} 1500n {vdd} 1500.5n 0)
Rcode5 code5_s code5 1k
Vcode6 code6_s 0 pwl(0 0 1000n 0 1000.5n {vdd} 1500n {vdd} 1500.5n 0)
Rcode6 code6_s code6 1k
Vcode7 code7_s 0 pwl(0 0 1000n 0 1000.5n {vdd} 1500n {vdd} 1500.5n 0)
Rcode7 code7_s code7 1k

* LOAD AND DAC
Xlaser vhh out 0 laser
Xdut vdd vhh 0 out iref clk rst_n en trim_load code0 code1 code2 code3 code4 code5 code6 code7 done dac_tr

.save v(xdut.xdac.xcore.xstage.g1) v(xdut.xdac.xcore.xstage.g1_replica) v(xdut.xdac.xcore.xstage.g2) v(xdut.xdac.xcore.xstage.g3) v(xdut.xdac.xcore.xstage.ladder_foot) v(xdut.xdac.xcore.xstage.n1) v(xdut.xdac.xcore.xstage.n2) v(xdut.xdac.xcore.xstage.pass_gate) v(xdut.xdac.xcore.xstage.sum_replica) v(xdut.xdac.xcore.xstage.unit_drain) v(xdut.xdac.xcore.xstage.vbn_local) v(xdut.xdac.xcore.sum) v(xdut.xdac.xcore.irep) v(out) v(vhh) v(vdd)

.control
option klu

tran 0.1n 2u 0 0.5n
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
.endc
.end
