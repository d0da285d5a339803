comparator: sol_cmp decisions for 1 uA either way around 500 uA in each load
.param idiff=1u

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
tran 0.1n 400n
meas tran dec_pos_v find v(dec) at=390n
meas tran cala_v find v(cala) at=390n
alterparam idiff=-1u
reset
tran 0.1n 400n
meas tran dec_neg_v find v(dec) at=390n
.endc
.end
