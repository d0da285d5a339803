sol_cmp decisions around zero differential current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sol_cmp.spice
.param vdd=1.8 idiff=1u

* SUPPLIES AND INPUTS
Vdd vdd 0 {vdd}
Ia cala 0 {500u + idiff/2}
Ib calb 0 {500u - idiff/2}
Vck ckr 0 pulse(0 {vdd} 25n 0.2n 0.2n 49.6n 100n)
Rck ckr ck 200
Ven en 0 {vdd}
X1 vdd 0 cala calb ck en dec sol_cmp
Cdec dec 0 5f

.control
set num_threads=1
tran 0.1n 400n
meas tran dec_end find v(dec) at=390n
meas tran cala_end find v(cala) at=390n
meas tran calb_end find v(calb) at=390n
let vdiff = cala_end - calb_end
echo "vdiff = $&vdiff"
let idd_avg = 0
meas tran idd avg i(Vdd) from=100n to=400n
echo "dec_pos = $&dec_end"
alterparam idiff=-1u
reset
tran 0.1n 400n
meas tran dec_end2 find v(dec) at=390n
echo "dec_neg = $&dec_end2"
.endc
.end
