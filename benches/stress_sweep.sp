stress_sweep: terminal pairs of the stage with the output swept from 0 V to VHH at codes 0, 128 and 255
.include $ROOT/spice/sol_array.spice
.include $ROOT/spice/soltrack.spice
.include $ROOT/benches/lib/drive_dc.spice
.include $ROOT/benches/lib/dac_dc.spice
.include $ROOT/benches/lib/reference.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vhh vhh 0 {vhh}
Vref ref_s 0 {vdd}
Xreference ref_s iref 0 reference

* CONTROLS
Vcode code 0 255
Vsela selidxa 0 -1
Vselb selidxb 0 -1
Vtc tc 0 8

* OUTPUT HELD BY A SOURCE AND DAC
Vout out 0 2.5
Xdac vdd vhh 0 out iref code selidxa selidxb tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc dec dac_dc
.csparam vhh_top={vhh}
.csparam vhh_step={vhh / 50}

.control
option klu
set wr_singlescale
set wr_vecnames

alter Vcode dc = 0
dc Vout 0 $&vhh_top $&vhh_step
let g1 = v(xdac.xcore.xstage.g1)
let g1_replica = v(xdac.xcore.xstage.g1_replica)
let g2 = v(xdac.xcore.xstage.g2)
let g3 = v(xdac.xcore.xstage.g3)
let ladder_foot = v(xdac.xcore.xstage.ladder_foot)
let n1 = v(xdac.xcore.xstage.n1)
let n2 = v(xdac.xcore.xstage.n2)
let pass_gate = v(xdac.xcore.xstage.pass_gate)
let sum_replica = v(xdac.xcore.xstage.sum_replica)
let unit_drain = v(xdac.xcore.xstage.unit_drain)
let vbn_local = v(xdac.xcore.xstage.vbn_local)
let sum = v(xdac.xcore.sum)
let irep = v(xdac.xcore.irep)
let vss = 0 * v(out)
wrdata stage_0.txt g1 g1_replica g2 g3 ladder_foot n1 n2 pass_gate sum_replica unit_drain vbn_local sum irep vss out vhh vdd

alter Vcode dc = 128
dc Vout 0 $&vhh_top $&vhh_step
let g1 = v(xdac.xcore.xstage.g1)
let g1_replica = v(xdac.xcore.xstage.g1_replica)
let g2 = v(xdac.xcore.xstage.g2)
let g3 = v(xdac.xcore.xstage.g3)
let ladder_foot = v(xdac.xcore.xstage.ladder_foot)
let n1 = v(xdac.xcore.xstage.n1)
let n2 = v(xdac.xcore.xstage.n2)
let pass_gate = v(xdac.xcore.xstage.pass_gate)
let sum_replica = v(xdac.xcore.xstage.sum_replica)
let unit_drain = v(xdac.xcore.xstage.unit_drain)
let vbn_local = v(xdac.xcore.xstage.vbn_local)
let sum = v(xdac.xcore.sum)
let irep = v(xdac.xcore.irep)
let vss = 0 * v(out)
wrdata stage_128.txt g1 g1_replica g2 g3 ladder_foot n1 n2 pass_gate sum_replica unit_drain vbn_local sum irep vss out vhh vdd

alter Vcode dc = 255
dc Vout 0 $&vhh_top $&vhh_step
let g1 = v(xdac.xcore.xstage.g1)
let g1_replica = v(xdac.xcore.xstage.g1_replica)
let g2 = v(xdac.xcore.xstage.g2)
let g3 = v(xdac.xcore.xstage.g3)
let ladder_foot = v(xdac.xcore.xstage.ladder_foot)
let n1 = v(xdac.xcore.xstage.n1)
let n2 = v(xdac.xcore.xstage.n2)
let pass_gate = v(xdac.xcore.xstage.pass_gate)
let sum_replica = v(xdac.xcore.xstage.sum_replica)
let unit_drain = v(xdac.xcore.xstage.unit_drain)
let vbn_local = v(xdac.xcore.xstage.vbn_local)
let sum = v(xdac.xcore.sum)
let irep = v(xdac.xcore.irep)
let vss = 0 * v(out)
wrdata stage_255.txt g1 g1_replica g2 g3 ladder_foot n1 n2 pass_gate sum_replica unit_drain vbn_local sum irep vss out vhh vdd
.endc
.end
