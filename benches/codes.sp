codes: whole DAC with logic from a trim load, ten codes held 300 ns each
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
Vcode0 code0_s 0 pwl(0 0 1300n 0 1300.5n {vdd} 1900n {vdd} 1900.5n 0 2200n 0 2200.5n {vdd} 2800n {vdd} 2800.5n 0 3700n 0 3700.5n {vdd})
Rcode0 code0_s code0 1k
Vcode1 code1_s 0 pwl(0 0 1600n 0 1600.5n {vdd} 1900n {vdd} 1900.5n 0 2500n 0 2500.5n {vdd} 2800n {vdd} 2800.5n 0 3400n 0 3400.5n {vdd})
Rcode1 code1_s code1 1k
Vcode2 code2_s 0 pwl(0 0 1600n 0 1600.5n {vdd} 1900n {vdd} 1900.5n 0 2500n 0 2500.5n {vdd} 2800n {vdd} 2800.5n 0 3400n 0 3400.5n {vdd})
Rcode2 code2_s code2 1k
Vcode3 code3_s 0 pwl(0 0 1600n 0 1600.5n {vdd} 1900n {vdd} 1900.5n 0 2500n 0 2500.5n {vdd} 2800n {vdd} 2800.5n 0 3400n 0 3400.5n {vdd})
Rcode3 code3_s code3 1k
Vcode4 code4_s 0 pwl(0 0 1900n 0 1900.5n {vdd} 2800n {vdd} 2800.5n 0 3100n 0 3100.5n {vdd})
Rcode4 code4_s code4 1k
Vcode5 code5_s 0 pwl(0 0 2500n 0 2500.5n {vdd} 2800n {vdd} 2800.5n 0 3100n 0 3100.5n {vdd})
Rcode5 code5_s code5 1k
Vcode6 code6_s 0 pwl(0 0 2500n 0 2500.5n {vdd} 2800n {vdd} 2800.5n 0 3100n 0 3100.5n {vdd})
Rcode6 code6_s code6 1k
Vcode7 code7_s 0 pwl(0 0 2800n 0 2800.5n {vdd})
Rcode7 code7_s code7 1k

* LOAD AND DAC
Xlaser vhh out 0 laser
Xdut vdd vhh 0 out iref clk rst_n en trim_load code0 code1 code2 code3 code4 code5 code6 code7 done dac_tr

.control
option klu

tran 0.2n 4u 0 2.5n

* AVERAGE OF EACH HOLD
meas tran i0 avg i(v.xlaser.vdrop) from=1.20u to=1.29u
meas tran i1 avg i(v.xlaser.vdrop) from=1.50u to=1.59u
meas tran i2 avg i(v.xlaser.vdrop) from=1.80u to=1.89u
meas tran i3 avg i(v.xlaser.vdrop) from=2.10u to=2.19u
meas tran i4 avg i(v.xlaser.vdrop) from=2.40u to=2.49u
meas tran i5 avg i(v.xlaser.vdrop) from=2.70u to=2.79u
meas tran i6 avg i(v.xlaser.vdrop) from=3.00u to=3.09u
meas tran i7 avg i(v.xlaser.vdrop) from=3.30u to=3.39u
meas tran i8 avg i(v.xlaser.vdrop) from=3.60u to=3.69u
meas tran i9 avg i(v.xlaser.vdrop) from=3.90u to=3.99u
compose i_out values $&i0 $&i1 $&i2 $&i3 $&i4 $&i5 $&i6 $&i7 $&i8 $&i9
compose code values 0 1 15 16 17 127 128 240 254 255
setplot new
let code = tran1.code
let i_out = tran1.i_out
setscale code
set wr_singlescale
set wr_vecnames
wrdata codes.txt i_out
let full_scale_ma = i_out[9] * 1e3
echo "full_scale_ma = $&full_scale_ma"
.endc
.end
