stress_ramp: terminal pairs of the stage while VHH ramps with VDD at 0 V and with VDD up, while VDD rises after VHH, and while VHH falls with VDD on
.include $ROOT/spice/sol_array.spice
.include $ROOT/spice/soltrack.spice
.include $ROOT/benches/lib/drive_dc.spice
.include $ROOT/benches/lib/dac_dc.spice
.include $ROOT/benches/lib/reference.spice

* SUPPLIES
* Both waveforms are set for each case in the control section.
Vdd vdd_s 0 pwl(0 0 1 0)
Rdd vdd_s vdd 0.1
Vhh vhh_s 0 pwl(0 0 1 0)
Rhh vhh_s vhh 0.1

* REFERENCE CURRENT
* The chip's reference comes and goes with VDD.
Xreference vdd iref 0 reference

* CONTROLS
* The DC logic stand-in drives every logic pin from VDD, so with VDD at 0 V the DAC is off.
Vcode code 0 0
Vsela selidxa 0 -1
Vselb selidxb 0 -1
Vtc tc 0 8

* LOAD AND DAC
* The laser is dark and its cathode follows VHH through its series resistance.
Rout vhh out 5
Cpad out 0 1p
Xdac vdd vhh 0 out iref code selidxa selidxb tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc dec dac_dc

.csparam vhh_top={vhh}
.csparam vdd_top={vdd}

.save v(xdac.xcore.xstage.g1) v(xdac.xcore.xstage.g1_replica) v(xdac.xcore.xstage.g2) v(xdac.xcore.xstage.g3) v(xdac.xcore.xstage.ladder_foot) v(xdac.xcore.xstage.n1) v(xdac.xcore.xstage.n2) v(xdac.xcore.xstage.pass_gate) v(xdac.xcore.xstage.sum_replica) v(xdac.xcore.xstage.unit_drain) v(xdac.xcore.xstage.vbn_local) v(xdac.xcore.sum) v(xdac.xcore.irep) v(out) v(vhh) v(vdd) i(Vhh)
.save v(xdac.xcore.xclamp.n1) v(xdac.xcore.xclamp.n2) v(xdac.xcore.xclamp.g1) v(xdac.xcore.xclamp.g2) v(xdac.xcore.xclamp.g3) v(xdac.xcore.xclamp.trig1) v(xdac.xcore.xclamp.trig2) v(xdac.xcore.xclamp.trig3) v(xdac.xcore.xclamp.hold1) v(xdac.xcore.xclamp.hold2) v(xdac.xcore.xclamp.hold3)

.control
option klu
set wr_singlescale
set wr_vecnames

let vdd_wave = vector(4)
let vhh_wave = vector(6)

* CASES
* 1 to 3: VHH ramps from 0 V in 1, 10 and 100 us with VDD at 0 V.
* 4: VDD rises in 1 us at full scale with VHH up.
* 5: VHH falls to 0 V in 1 us at full scale with VDD on.
* 6 to 9: VHH ramps from 0 V with VDD up, in 1 and 10 us at code 0, then in 1 and 10 us at full scale.
* The network takes about 20 us to settle after the ramp, so those runs carry on that long.
foreach case 1 2 3 4 5 6 7 8 9
  let vdd_wave[0] = 0
  let vdd_wave[1] = 0
  let vdd_wave[2] = 1
  let vdd_wave[3] = 0
  let vhh_wave[0] = 0
  let vhh_wave[1] = 0
  let vhh_wave[2] = 1e-9
  let vhh_wave[3] = 0
  let vhh_wave[4] = 1
  let vhh_wave[5] = $&vhh_top
  alter Vcode dc = 0
  if $case < 4
    let ramp = 1e-6
    if $case = 2
      let ramp = 1e-5
    end
    if $case = 3
      let ramp = 1e-4
    end
    let vhh_wave[4] = ramp
    let stop = ramp * 1.2 + 4e-6
  end
  if $case = 4
    let vdd_wave[1] = 1e-6
    let vdd_wave[2] = 2e-6
    let vdd_wave[3] = $&vdd_top
    let vhh_wave[1] = $&vhh_top
    let vhh_wave[3] = $&vhh_top
    let stop = 6e-6
    alter Vcode dc = 255
  end
  if $case = 5
    let vdd_wave[1] = $&vdd_top
    let vdd_wave[3] = $&vdd_top
    let vhh_wave[1] = $&vhh_top
    let vhh_wave[2] = 2e-6
    let vhh_wave[3] = $&vhh_top
    let vhh_wave[4] = 3e-6
    let vhh_wave[5] = 0
    let stop = 8e-6
    alter Vcode dc = 255
  end
  if $case > 5
    let ramp = 1e-6
    if $case = 7 | $case = 9
      let ramp = 1e-5
    end
    let vdd_wave[1] = $&vdd_top
    let vdd_wave[3] = $&vdd_top
    let vhh_wave[2] = 1e-6
    let vhh_wave[4] = 1e-6 + ramp
    let stop = 1e-6 + ramp + 2e-5
    if $case > 7
      alter Vcode dc = 255
    end
  end
  alter @vdd[pwl] = vdd_wave
  alter @vhh[pwl] = vhh_wave
  let step = stop / 500
  tran $&step $&stop 0 $&step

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
  wrdata stage_{$case}.txt g1 g1_replica g2 g3 ladder_foot n1 n2 pass_gate sum_replica unit_drain vbn_local sum irep vss out vhh vdd
  * VHH CLAMP
  let n1 = v(xdac.xcore.xclamp.n1)
  let n2 = v(xdac.xcore.xclamp.n2)
  let g1 = v(xdac.xcore.xclamp.g1)
  let g2 = v(xdac.xcore.xclamp.g2)
  let g3 = v(xdac.xcore.xclamp.g3)
  let trig1 = v(xdac.xcore.xclamp.trig1)
  let trig2 = v(xdac.xcore.xclamp.trig2)
  let trig3 = v(xdac.xcore.xclamp.trig3)
  let hold1 = v(xdac.xcore.xclamp.hold1)
  let hold2 = v(xdac.xcore.xclamp.hold2)
  let hold3 = v(xdac.xcore.xclamp.hold3)
  wrdata clamp_{$case}.txt n1 n2 g1 g2 g3 trig1 trig2 trig3 hold1 hold2 hold3 vss vhh
  if $case = 1
    meas tran g1_ramp_end_v find v(xdac.xcore.xstage.g1) at=1e-6
  end

  * VHH PIN CURRENT AND OUTPUT LEVEL
  * The laser's current is taken off the supply's, so the rest is what the DAC's VHH pin draws: the
  * clamp, the stage's network and the pad diode together.
  let pin_ma = (-i(Vhh) - (v(vhh) - v(out)) / 5) * 1e3
  meas tran vhh_pin_peak_ma max pin_ma
  meas tran out_min_v min v(out)
end
.endc
.end
