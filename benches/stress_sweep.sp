stress_sweep: terminal pairs of the stage while the output ramps slowly from 0 V to VHH at codes 0, 128 and 255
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

* OUTPUT RAMPED BY A SOURCE AND DAC
* A slow ramp of OUT stands in for a DC sweep. Every DC point of the whole DAC falls back to gmin
* stepping (about 300 Newton iterations), while a time step needs two or three. G3 settles through
* 3.7 MOhm and about 1.8 pF (7 us), so at about 0.5 V/ms the gates lag their DC values by under 4 mV.
.param t_hold=100u t_ramp=10m
Vout out 0 pwl(0 0 {t_hold} 0 {t_hold + t_ramp} {vhh})
Xdac vdd vhh 0 out iref code selidxa selidxb tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc dec dac_dc
.csparam t_stop={t_hold + t_ramp}
.csparam t_step={t_ramp / 200}

.control
option klu
set wr_singlescale
set wr_vecnames

foreach code 0 128 255
  alter Vcode dc = $code
  tran $&t_step $&t_stop 0 $&t_step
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
  wrdata stage_{$code}.txt g1 g1_replica g2 g3 ladder_foot n1 n2 pass_gate sum_replica unit_drain vbn_local sum irep vss out vhh vdd
end
.endc
.end
