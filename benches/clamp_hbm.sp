clamp_hbm: highest VHH, release time and terminal pairs of the clamp while a 2 kV human-body-model discharge with a 2 ns and a 6 ns rise enters VHH of an unpowered chip
* HBM SOURCE
* 100 pF at 2 kV through 1.5 kOhm. The series inductance is set for each case: 1.5 uH gives a
* 10 to 90 % rise of about 2 ns and 5 uH one of about 6 ns.
Chbm charge 0 100p IC=2000
Rhbm charge series 1.5k
Lhbm series vhh 5u

* CLAMP
* VSS is ground and every node starts at 0 V.
Xclamp vhh 0 sol_clamp

.save v(vhh) i(Lhbm) v(xclamp.n1) v(xclamp.n2) v(xclamp.g1) v(xclamp.g2) v(xclamp.g3)
+ v(xclamp.trig1) v(xclamp.trig2) v(xclamp.trig3) v(xclamp.hold1) v(xclamp.hold2) v(xclamp.hold3)

.control
option klu
set wr_singlescale
set wr_vecnames
let inductance = vector(2)
let inductance[0] = 1.5e-6
let inductance[1] = 5e-6
let rise = vector(2)
let peak = vector(2)
let first = vector(2)
let release = vector(2)

foreach case 0 1
  let henry = inductance[$case]
  alter Lhbm = $&henry
  tran 0.2n 2u 0 2n uic

  * PULSE
  let pulse = i(Lhbm)
  meas tran pulse_peak max pulse
  let pulse_peak_a = pulse_peak
  echo "pulse_peak_a = $&pulse_peak_a"
  let low = 0.1 * pulse_peak
  let high = 0.9 * pulse_peak
  meas tran rise_start when pulse=$&low rise=1
  meas tran rise_end when pulse=$&high rise=1
  let rise[$case] = (rise_end - rise_start) * 1e9

  * VHH
  * The locked row starts at the first nanosecond; the peak before it is printed apart.
  meas tran vhh_peak max v(vhh) from=1n to=2u
  let peak[$case] = vhh_peak
  meas tran vhh_first max v(vhh) from=0 to=1n
  let first[$case] = vhh_first

  * RELEASE
  * The stack lets go when the bottom gate falls through 0.4 V for the last time.
  meas tran release_at when v(xclamp.g1)=0.4 fall=last
  let release[$case] = release_at * 1e6

  * TERMINAL PAIRS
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
  wrdata clamp_hbm_{$case}.txt vhh vss n1 n2 g1 g2 g3 trig1 trig2 trig3 hold1 hold2 hold3
end

* FIGURES
let rise_fast_ns = rise[0]
echo "rise_fast_ns = $&rise_fast_ns"
let rise_slow_ns = rise[1]
echo "rise_slow_ns = $&rise_slow_ns"
let vhh_peak_v = max(peak[0], peak[1])
echo "vhh_peak_v = $&vhh_peak_v"
let vhh_first_ns_v = max(first[0], first[1])
echo "vhh_first_ns_v = $&vhh_first_ns_v"
let release_us = max(release[0], release[1])
echo "release_us = $&release_us"
.endc
.end
