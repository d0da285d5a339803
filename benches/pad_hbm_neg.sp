pad_hbm_neg: OUT's lowest level and the stacked devices' terminal pairs while a negative 2 kV human-body-model discharge enters OUT

* HUMAN-BODY-MODEL SOURCE
* 100 pF charged to 2 kV through 1.5 kOhm, and 1.5 uH for a 2 ns rise (10 to 90 %), the fast end
* of the model's 2 to 10 ns, which gives the larger overshoot and the higher peak, 1.29 A.
Chbm charge 0 100p ic=-2000
Rhbm charge series 1.5k
Lhbm series out 1.5u ic=0

* STAGE AND CLAMP, UNPOWERED
* VSS is grounded, and SUM, VDD and IREP are left open.
Xstage sum out vhh vdd irep 0 sol_stage
Xclamp vhh 0 sol_clamp

.save v(out) v(vhh) v(sum) v(vdd) v(irep) i(Lhbm) v(xstage.g1) v(xstage.g1_replica) v(xstage.g2) v(xstage.g3) v(xstage.ladder_foot) v(xstage.n1) v(xstage.n2) v(xstage.pass_gate) v(xstage.sum_replica) v(xstage.unit_drain) v(xstage.vbn_local)

.control
option klu
set wr_singlescale
set wr_vecnames

* The clamp takes about a nanosecond to turn on, and OUT and VHH peak inside it, so the first
* 5 ns are run at a 0.05 ns step and the whole pulse at 2 ns.
let out_result = vector(2)
let vhh_result = vector(2)
let pad_result = vector(2)
foreach part 0 1
  if $part = 0
    tran 0.05n 5n 0 0.05n uic
    set table = stage_0.txt
  else
    tran 0.5n 1u 0 2n uic
    set table = stage_1.txt
  end
  meas tran out_extreme min v(out)
  meas tran vhh_extreme min v(vhh)
  let pad_current = -i(Lhbm)
  meas tran pad_peak max pad_current
  let out_result[$part] = out_extreme
  let vhh_result[$part] = vhh_extreme
  let pad_result[$part] = pad_peak
  let g1 = v(xstage.g1)
  let g1_replica = v(xstage.g1_replica)
  let g2 = v(xstage.g2)
  let g3 = v(xstage.g3)
  let ladder_foot = v(xstage.ladder_foot)
  let n1 = v(xstage.n1)
  let n2 = v(xstage.n2)
  let pass_gate = v(xstage.pass_gate)
  let sum_replica = v(xstage.sum_replica)
  let unit_drain = v(xstage.unit_drain)
  let vbn_local = v(xstage.vbn_local)
  let sum = v(sum)
  let irep = v(irep)
  let vss = 0 * v(out)
  let out = v(out)
  let vhh = v(vhh)
  let vdd = v(vdd)
  wrdata $table g1 g1_replica g2 g3 ladder_foot n1 n2 pass_gate sum_replica unit_drain vbn_local sum irep vss out vhh vdd
end

let out_min_v = vecmin(out_result)
let vhh_min_v = vecmin(vhh_result)
let pad_peak_a = vecmax(pad_result)
echo "out_min_v = $&out_min_v"
echo "vhh_min_v = $&vhh_min_v"
echo "pad_peak_a = $&pad_peak_a"
.endc
.end
