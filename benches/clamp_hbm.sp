clamp_hbm: highest VHH, release time and terminal pairs of the clamp while a 2 kV human-body-model discharge enters VHH of an unpowered chip
* HBM SOURCE
* 100 pF at 2 kV through 1.5 kOhm; 5 uH gives a 10 to 90 % rise of about 9 ns.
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
tran 0.2n 2u 0 2n uic

* PULSE
let pulse = i(Lhbm)
meas tran pulse_peak max pulse
let pulse_peak_a = pulse_peak
echo "pulse_peak_a = $&pulse_peak_a"
meas tran rise_start when pulse=0.133 rise=1
meas tran rise_end when pulse=1.197 rise=1
let rise_ns = (rise_end - rise_start) * 1e9
echo "rise_ns = $&rise_ns"

* VHH
* The locked row starts at the first nanosecond; the peak before it is printed apart.
meas tran vhh_peak max v(vhh) from=1n to=2u
let vhh_peak_v = vhh_peak
echo "vhh_peak_v = $&vhh_peak_v"
meas tran vhh_first max v(vhh) from=0 to=1n
let vhh_first_ns_v = vhh_first
echo "vhh_first_ns_v = $&vhh_first_ns_v"

* RELEASE
* The stack lets go when the bottom gate falls through 0.4 V for the last time.
meas tran release_at when v(xclamp.g1)=0.4 fall=last
let release_us = release_at * 1e6
echo "release_us = $&release_us"
meas tran pulse_at_release find pulse at=release_at
let pulse_at_release_ma = pulse_at_release * 1e3
echo "pulse_at_release_ma = $&pulse_at_release_ma"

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
wrdata clamp_hbm.txt vhh vss n1 n2 g1 g2 g3 trig1 trig2 trig3 hold1 hold2 hold3
.endc
.end
