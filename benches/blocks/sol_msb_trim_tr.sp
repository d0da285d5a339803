sol_msb trim sources turning on and off during a search, settling into the comparator's load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/sol_bias.spice
.include spice/sol_msb.spice
.include spice/sol_ref.spice
.include spice/sol_drv.spice
.include spice/sol_cmp.spice
.include benches/lib/reference.spice
.param vdd=1.8
.temp 27

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vref ref_s 0 {vdd}
Xreference ref_s iref 0 reference
Cref iref 0 1p
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Xbias vdd 0 iref en vbn vcn vsw irep sol_bias
Virep irep 0 0.6

* TRIM STEPS
* Codes 8, 12, 10, 11, 3 and 8, one each microsecond. The search changes its trim bits on a clock
* edge and the comparator clock rises 150 ns later, so each step is read there.
Vt0 t0_drive 0 pwl(0 0 3u 0 3.0002u {vdd} 4u {vdd} 4.0002u 0 5u 0 5.0002u 0)
Vt1 t1_drive 0 pwl(0 0 2u 0 2.0002u {vdd} 4u {vdd} 4.0002u 0 5u 0 5.0002u 0)
Vt2 t2_drive 0 pwl(0 0 1u 0 1.0002u {vdd} 2u {vdd} 2.0002u 0)
Vt3 t3_drive 0 pwl(0 {vdd} 4u {vdd} 4.0002u 0 5u 0 5.0002u {vdd})
Rt0 t0_drive t0_in 1k
Rt1 t1_drive t1_in 1k
Rt2 t2_drive t2_in 1k
Rt3 t3_drive t3_in 1k
Xbuf_t0 t0_in 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
Xbuf_t1 t1_in 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
Xbuf_t2 t2_in 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
Xbuf_t3 t3_in 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2

* MSB ON LOAD A, REFERENCE ON LOAD B
Vhigh logic_high 0 {vdd}
Xdrv_msb vdd vsw 0 0 logic_high 0 g_out g_dump g_cala g_calb sol_drv
Xmsb sum vdd cala calb vbn vcn g_out g_dump g_cala g_calb t0 t1 t2 t3 0 sol_msb
Vsum sum 0 0.8
Xdrv_ref vdd vsw 0 logic_high 0 logic_high rg_out rg_dump rg_cala rg_calb sol_drv
Xref vdd cala calb vbn vcn rg_cala rg_calb rg_dump 0 sol_ref

* COMPARATOR IN RESET, ITS LOADS CARRYING THE CURRENTS
Vck ck 0 0
Xcmp vdd 0 cala calb ck en dec sol_cmp
Cdec dec 0 5f

.control
save v(cala) v(calb) v(t0) v(t3)
tran 0.2n 6u
let difference = v(calb) - v(cala)
meas tran code8 find difference at=0.95u
meas tran code12 find difference at=1.95u
meas tran code10 find difference at=2.95u
meas tran code11 find difference at=3.95u
meas tran code3 find difference at=4.95u
meas tran code8_again find difference at=5.95u
meas tran read12 find difference at=1.15u
meas tran read10 find difference at=2.15u
meas tran read11 find difference at=3.15u
meas tran read3 find difference at=4.15u
meas tran read8 find difference at=5.15u
* code 12 is four trim steps above code 8
let trim_step_v = (code12 - code8) / 4
let error12 = (read12 - code12) / trim_step_v
let error10 = (read10 - code10) / trim_step_v
let error11 = (read11 - code11) / trim_step_v
let error3 = (read3 - code3) / trim_step_v
let error8 = (read8 - code8_again) / trim_step_v
let errors = vector(5)
let errors[0] = abs(error12)
let errors[1] = abs(error10)
let errors[2] = abs(error11)
let errors[3] = abs(error3)
let errors[4] = abs(error8)
let worst_error_steps = vecmax(errors)
let trim_step_mv = trim_step_v * 1000
let code8_return_mv = (code8_again - code8) * 1000
print trim_step_mv error12 error10 error11 error3 error8 worst_error_steps code8_return_mv
.endc
.end
