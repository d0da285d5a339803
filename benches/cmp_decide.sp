cmp_decide: sol_cmp decision time for 1 uA either way with one MSB in each load
.param imsb=505u idiff=1u rarray=1.7meg carray=0.42p

* SUPPLIES
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.1

* CLOCK AND ENABLE
* As from sol_ctrl: a 10 MHz clock and EN, each through a kit buffer.
Vclk clk_s 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 100
Xclock clk 0 0 vdd vdd ck sky130_fd_sc_hd__buf_2
Ven en_s 0 {vdd}
Ren en_s en 1k
Xenable en 0 0 vdd vdd enb sky130_fd_sc_hd__buf_2

* ARRAY AT CALA AND CALB
* Each load sinks one MSB through the array's output resistance and capacitance. From sol_msb with
* sol_bias at tt, 0.8 V on CALA: an MSB through its conducting switch gives 1.73 MOhm and 45 fF,
* and each switch that is off adds 21.4 fF of drain. Fifteen off and one on give 366 fF, and about
* 50 fF of wiring along the array makes 0.42 pF on each of CALA and CALB. The difference
* is -1 uA for the first decision, +1 uA for the second and -1 uA for the third, switched while
* CK is low, so the second and third decisions each move DEC.
Ia cala 0 pwl(0 {imsb - idiff/2} 170n {imsb - idiff/2} 171n {imsb + idiff/2} 270n {imsb + idiff/2} 271n {imsb - idiff/2})
Ib calb 0 pwl(0 {imsb + idiff/2} 170n {imsb + idiff/2} 171n {imsb - idiff/2} 270n {imsb - idiff/2} 271n {imsb + idiff/2})
Rarraya cala 0 {rarray}
Rarrayb calb 0 {rarray}
Carraya cala 0 {carray}
Carrayb calb 0 {carray}

* COMPARATOR
X1 vdd 0 cala calb ck enb dec sol_cmp
Cdec dec 0 5f

.control
save v(clk) v(dec) v(vdd) v(cala) v(calb)
tran 0.02n 360n

* DECISIONS
* The time from each clock edge to the last moment DEC stood off its right level, over the 50 ns
* that the logic allows. A missed or wrong decision reads 100 ns.
let supply = v(vdd)[0]
let high = 0.9 * supply
let low = 0.1 * supply
meas tran first_end find v(dec) at=149n
meas tran rise_end find v(dec) at=249n
meas tran fall_end find v(dec) at=349n
meas tran edge2 when v(clk)=0.9 rise=2
meas tran edge3 when v(clk)=0.9 rise=3
let late_rise = (time gt edge2) and (time lt edge2 + 50e-9) and (v(dec) lt high)
let late_fall = (time gt edge3) and (time lt edge3 + 50e-9) and (v(dec) gt low)
let rise_ns = 1e9 * (vecmax(late_rise * time) - edge2)
let fall_ns = 1e9 * (vecmax(late_fall * time) - edge3)
if first_end gt low
  let rise_ns = 100
end
if rise_end lt high
  let rise_ns = 100
end
if fall_end gt low
  let fall_ns = 100
end
if rise_ns lt 0
  let rise_ns = 100
end
if fall_ns lt 0
  let fall_ns = 100
end
let decide_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "decide_ns = $&decide_ns"
meas tran cala_v avg v(cala) from=120n to=140n
meas tran calb_v avg v(calb) from=120n to=140n
.endc
.end
