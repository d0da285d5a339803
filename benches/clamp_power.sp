clamp_power: standby current, current on VHH ramps of 1, 10 and 100 us, release after a 10 ns edge and terminal pairs of the clamp while VHH is up
* SUPPLY
* The waveform is set for each case in the control section.
Vhh source 0 pwl(0 0 1 0)
Rhh source vhh 0.1

* CLAMP
Xclamp vhh 0 sol_clamp

.csparam vhh_top={vhh}

.save v(vhh) i(Vhh) v(xclamp.n1) v(xclamp.n2) v(xclamp.g1) v(xclamp.g2) v(xclamp.g3)
+ v(xclamp.trig1) v(xclamp.trig2) v(xclamp.trig3) v(xclamp.hold1) v(xclamp.hold2) v(xclamp.hold3)

.control
option klu
set wr_singlescale
set wr_vecnames
let wave = vector(4)
let peak = vector(5)
let standby = 0

* CASES
* 1 to 3: VHH ramps from 0 V in 1, 10 and 100 us and is then held for 20 us, 40 us after case 2
* so that the ladder settles; the standby current is the mean of the last 5 us of case 2.
* 4: a 10 ns edge to VHH, which fires the clamp; it must let go on the live rail within 15 us.
foreach case 2 1 3 4
  let rise = 1e-6
  if $case = 2
    let rise = 1e-5
  end
  if $case = 3
    let rise = 1e-4
  end
  if $case = 4
    let rise = 1e-8
    * The microampere current after a 1.3 A event needs Gear integration and a tight
    * tolerance; the trapezoidal rule leaves tens of microamperes of ringing on the supply.
    option reltol=1e-5 abstol=1e-13 method=gear
  end
  let hold = 2e-5
  if $case = 2
    let hold = 4e-5
  end
  if $case = 4
    let hold = 1.5e-5
  end
  let stop = rise + hold
  let wave[0] = 0
  let wave[1] = 0
  let wave[2] = rise
  let wave[3] = vhh_top
  alter @vhh[pwl] = wave
  let step = stop / 2000
  tran $&step $&stop 0 $&step

  let iclamp = -i(Vhh)
  meas tran case_peak max iclamp
  let peak[$case] = case_peak
  if $case = 2
    let settle_from = stop - 5e-6
    meas tran standby_mean avg iclamp from=$&settle_from to=$&stop
    let standby = standby_mean
  end
  if $case = 4
    * The last point above twice the standby current, leaving out the final microsecond,
    * where ngspice's last step can disturb the source current.
    let threshold = 2 * standby
    let point = vector(length(time))
    let above = (iclamp gt threshold) * (time lt stop - 1e-6)
    let last_above = vecmax(above * point)
    let release_at = time[last_above + 1]
    let release_us = (release_at - rise) * 1e6
    echo "release_us = $&release_us"
    let edge_peak_a = case_peak
    echo "edge_peak_a = $&edge_peak_a"
  end

  let vss = 0 * v(vhh)
  let n1 = v(xclamp.n1)
  let n2 = v(xclamp.n2)
  let g1 = v(xclamp.g1)
  let g2 = v(xclamp.g2)
  let g3 = v(xclamp.g3)
  let trig1 = v(xclamp.trig1)
  let trig2 = v(xclamp.trig2)
  let trig3 = v(xclamp.trig3)
  let hold1 = v(xclamp.hold1)
  let hold2 = v(xclamp.hold2)
  let hold3 = v(xclamp.hold3)
  wrdata clamp_power_{$case}.txt vhh vss n1 n2 g1 g2 g3 trig1 trig2 trig3 hold1 hold2 hold3
end

* FIGURES
let standby_ua = standby * 1e6
echo "standby_ua = $&standby_ua"
let ramp_1us_peak_ma = peak[1] * 1e3
echo "ramp_1us_peak_ma = $&ramp_1us_peak_ma"
let ramp_10us_peak_ma = peak[2] * 1e3
echo "ramp_10us_peak_ma = $&ramp_10us_peak_ma"
let ramp_100us_peak_ma = peak[3] * 1e3
echo "ramp_100us_peak_ma = $&ramp_100us_peak_ma"
let ramp_peak_ma = max(peak[1], max(peak[2], peak[3])) * 1e3
echo "ramp_peak_ma = $&ramp_peak_ma"
.endc
.end
