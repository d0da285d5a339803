ripple_vhh: mid-code laser current under a 100 mV sine on VHH (ripple_run.py also runs it without)
.include $ROOT/spice/sol_array.spice
.include $ROOT/spice/soltrack.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/trim_store.spice
.include $ROOT/benches/lib/dac_tr.spice
.include $ROOT/benches/lib/reference.spice
.param ripple=0.1 f_ripple=1e6
* The ripple starts at t_ripple, which ripple_run.py sets (1.5 us, when the output has settled to
* within 0.1 uA of its final value; the DAC turns on near 0.8 us at ss), and is compared over
* three periods from there.
.csparam tstop={t_ripple + 3 / f_ripple + 20n}
* Largest step: 50 points a ripple period, and 5 ns at 1 MHz. At 1 MHz 5 ns gave the same deviation
* as 2.5 ns to four digits at ss (0.02739 %); at 10 MHz 2 ns gave the same as 1 ns to six digits at
* ss and tt (0.305041 % and 0.281413 %), in 40 % fewer time points.
.csparam tmax={min(5n, 0.02 / f_ripple)}
.save i(v.xlaser.vdrop)

* SUPPLIES
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.1
Vhh vhh_s 0 dc {vhh} sin({vhh} {ripple} {f_ripple} {t_ripple} 0)
Rhh vhh_s vhh 0.1

* REFERENCE CURRENT
* The reference supply carries no ripple, because the supply rejection of the reference itself
* belongs to the chip's reference and not to the DAC.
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
Vcode0 code0_s 0 pwl(0 0)
Rcode0 code0_s code0 1k
Vcode1 code1_s 0 pwl(0 0)
Rcode1 code1_s code1 1k
Vcode2 code2_s 0 pwl(0 0)
Rcode2 code2_s code2 1k
Vcode3 code3_s 0 pwl(0 0)
Rcode3 code3_s code3 1k
Vcode4 code4_s 0 pwl(0 0)
Rcode4 code4_s code4 1k
Vcode5 code5_s 0 pwl(0 0)
Rcode5 code5_s code5 1k
Vcode6 code6_s 0 pwl(0 0)
Rcode6 code6_s code6 1k
Vcode7 code7_s 0 pwl(0 {vdd})
Rcode7 code7_s code7 1k

* LOAD AND DAC
Xlaser vhh out 0 laser
Xdut vdd vhh 0 out iref clk rst_n en trim_load code0 code1 code2 code3 code4 code5 code6 code7 done dac_tr

.control
option klu

tran 0.2n $&tstop 0 $&tmax
let i_out = i(v.xlaser.vdrop)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt i_out
.endc
.end
