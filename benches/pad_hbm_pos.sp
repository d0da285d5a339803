pad_hbm_pos: OUT's peak and the stacked devices' terminal pairs while a positive 2 kV human-body-model discharge enters OUT

* HUMAN-BODY-MODEL SOURCE
* 100 pF charged to 2 kV through 1.5 kOhm, and 7.5 uH for a 5 ns rise: 1.33 A peak, 150 ns decay.
Chbm charge 0 100p ic=2000
Rhbm charge series 1.5k
Lhbm series out 7.5u ic=0

* STAGE AND CLAMP, UNPOWERED
* VSS is grounded, and SUM, VDD and IREP are left open.
Xstage sum out vhh vdd irep 0 sol_stage
Xclamp vhh 0 sol_clamp

.save v(out) v(vhh) v(sum) v(vdd) v(irep) i(Lhbm) v(xstage.g1) v(xstage.g1_replica) v(xstage.g2) v(xstage.g3) v(xstage.ladder_foot) v(xstage.n1) v(xstage.n2) v(xstage.pass_gate) v(xstage.sum_replica) v(xstage.unit_drain) v(xstage.vbn_local)

.control
* The kit's diode cards give rs near 1e-12 ohm, and ngspice then resolves the current of the pad
* diode's anode near 6 V only in steps of about 2^-14 A, so at default tolerances the time step
* collapses once the pulse falls below about 0.3 A. Tolerances of 1% and 10 mV finish the pulse,
* and move OUT's peak by 2 mV against a run with rs set to zero on every diode.
option klu abstol=1e-3 vntol=1e-2 reltol=1e-2
tran 0.5n 1u 0 2n uic
meas tran out_peak_v max v(out)
meas tran vhh_peak_v max v(vhh)
meas tran pad_peak_a max i(Lhbm)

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
set wr_singlescale
set wr_vecnames
wrdata stage.txt g1 g1_replica g2 g3 ladder_foot n1 n2 pass_gate sum_replica unit_drain vbn_local sum irep vss out vhh vdd
.endc
.end
