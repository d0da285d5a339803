idd: VDD current in the hold state at code 255, every trim loaded at code 8 as a calibration leaves it
.include $ROOT/spice/sol_array.spice
.include $ROOT/spice/soltrack.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/trim_store.spice
.include $ROOT/benches/lib/dac_tr.spice
.include $ROOT/benches/lib/reference.spice

* SUPPLIES
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.1
Vhh vhh_s 0 {vhh}
Rhh vhh_s vhh 0.1

* REFERENCE CURRENT
Vref ref_s 0 {vdd}
Xreference ref_s iref 0 reference
Cref iref 0 1p

* CLOCK, RESET AND CONTROL PINS
Vclk clk_s 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 100
Vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 200n 0 200.5n {vdd})
Rrst rst_s rst_n 1k
Ven en_s 0 {vdd}
Ren en_s en 1k
Vload load_s 0 {vdd}
Rload load_s trim_load 1k

* CODE PINS
Vcode0 code0_s 0 pwl(0 {vdd})
Rcode0 code0_s code0 1k
Vcode1 code1_s 0 pwl(0 {vdd})
Rcode1 code1_s code1 1k
Vcode2 code2_s 0 pwl(0 {vdd})
Rcode2 code2_s code2 1k
Vcode3 code3_s 0 pwl(0 {vdd})
Rcode3 code3_s code3 1k
Vcode4 code4_s 0 pwl(0 {vdd})
Rcode4 code4_s code4 1k
Vcode5 code5_s 0 pwl(0 {vdd})
Rcode5 code5_s code5 1k
Vcode6 code6_s 0 pwl(0 {vdd})
Rcode6 code6_s code6 1k
Vcode7 code7_s 0 pwl(0 {vdd})
Rcode7 code7_s code7 1k

* LOAD AND DAC
Xlaser vhh out 0 laser
Xdut vdd vhh 0 out iref clk rst_n en trim_load code0 code1 code2 code3 code4 code5 code6 code7 done dac_tr trim=8

.save i(Vdd) i(v.xlaser.vdrop)

.control
option klu

tran 0.2n 2u 0 2.5n
meas tran idd_avg avg i(Vdd) from=1.5u to=2u
meas tran iout_avg avg i(v.xlaser.vdrop) from=1.5u to=2u
let idd_ma = -idd_avg * 1e3
let full_scale_ma = iout_avg * 1e3
echo "idd_ma = $&idd_ma"
echo "full_scale_ma = $&full_scale_ma"
.endc
.end
