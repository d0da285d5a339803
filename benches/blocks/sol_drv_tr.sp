sol_drv gate waveforms on D and SA steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/sol_bias.spice
.include spice/sol_msb.spice
.include spice/sol_drv.spice
.include benches/lib/reference.spice
.param vdd=1.8
.temp 27

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vref ref_s 0 {vdd}
Xreference ref_s iref 0 reference
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Xbias vdd 0 iref en vbn vcn vsw irep sol_bias
Virep irep 0 0.6

* LOGIC INPUTS
Vd d_drive 0 pwl(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0 80n 0 80.2n {vdd})
Vsa sa_drive 0 pwl(0 0 100n 0 100.2n {vdd} 140n {vdd} 140.2n 0)
Rd d_drive d 100
Rsa sa_drive sa 100
Xbuf_d d 0 0 vdd vdd d_buf sky130_fd_sc_hd__buf_2
Xbuf_sa sa 0 0 vdd vdd sa_buf sky130_fd_sc_hd__buf_2

* DRIVER AND ITS MSB
Xdrv vdd vsw 0 d_buf sa_buf 0 g_out g_dump g_cala g_calb sol_drv
Xmsb sum vdd cala calb vbn vcn g_out g_dump g_cala g_calb 0 0 0 vdd 0 sol_msb
Vsum sum 0 0.8
Vcala cala 0 0.55
Vcalb calb 0 0.55

.control
save v(g_out) v(g_dump) v(g_cala) v(g_calb) v(vsw) v(xmsb.y) i(vsum) i(vcala)
tran 20p 180n
let half = v(vsw)[0]/2
let highest = (v(g_out) + v(g_dump) + abs(v(g_out) - v(g_dump)))/2

* D RISE
meas tran out_rise when v(g_out)=half rise=1
meas tran dump_fall when v(g_dump)=half fall=1
let overlap_d_rise = dump_fall - out_rise

* D FALL
meas tran dump_rise when v(g_dump)=half rise=1
meas tran out_fall when v(g_out)=half fall=1
let overlap_d_fall = out_fall - dump_rise

* SA RISE
meas tran cala_rise when v(g_cala)=half rise=1
meas tran out_fall_sa when v(g_out)=half fall=2
let overlap_sa_rise = out_fall_sa - cala_rise

* SA FALL
meas tran out_rise_sa when v(g_out)=half rise=3
meas tran cala_fall when v(g_cala)=half fall=1
let overlap_sa_fall = cala_fall - out_rise_sa

meas tran y_min min v(xmsb.y) from=15n to=180n
meas tran gate_high_min min highest from=15n to=95n
meas tran vsw_min min v(vsw) from=15n to=180n
meas tran cala_current find i(vcala) at=130n
let cala_lsb = -cala_current/31.25u
print overlap_d_rise overlap_d_fall overlap_sa_rise overlap_sa_fall y_min gate_high_min vsw_min cala_lsb
.endc
.end
