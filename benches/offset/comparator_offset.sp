comparator_offset: sol_cmp input offset referred to current, by bisection on the load currents
.param idiff=0

* SUPPLIES AND INPUTS
* Each load carries one MSB's current, as during calibration.
Vdd vdd 0 {vdd}
Ia cala 0 {500u + idiff/2}
Ib calb 0 {500u - idiff/2}
Vck ckr 0 pulse(0 {vdd} 25n 0.2n 0.2n 49.6n 100n)
Rck ckr ck 200
Ven en 0 {vdd}
X1 vdd 0 cala calb ck en dec sol_cmp
Cdec dec 0 5f

.control
* BISECTION
* DEC is high when more current enters CALA, so the threshold lies where DEC changes.
let low = -20u
let high = 20u
let step = 0
while step < 14
  let middle = (low + high) / 2
  alterparam idiff = $&middle
  reset
  tran 0.1n 200n
  meas tran decision find v(dec) at=190n
  meas tran supply find v(vdd) at=190n
  if decision > supply / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* RESULT
let offset_ua = 1e6 * (low + high) / 2
let offset_lsb = offset_ua / 31.25
echo "offset_ua = $&offset_ua"
echo "offset_lsb = $&offset_lsb"
echo "bound_ua = 20"

.endc
.end
