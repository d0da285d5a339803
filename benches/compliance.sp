compliance: full-scale current while the output ramps slowly from 1.2 to 4.6 V, array and stage at code 255
.include $ROOT/spice/sol_array.spice
.include $ROOT/spice/soltrack.spice
.include $ROOT/benches/lib/drive_dc.spice
.include $ROOT/benches/lib/dac_dc.spice
.include $ROOT/benches/lib/reference.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vhh vhh 0 {vhh}
Vref ref_s 0 {vdd}
Xreference ref_s iref 0 reference

* CONTROLS
Vcode code 0 255
Vsela selidxa 0 -1
Vselb selidxb 0 -1
Vtc tc 0 8

* OUTPUT RAMPED BY A SOURCE AND DAC
* A slow ramp of OUT stands in for a DC sweep, because every DC point of the whole DAC falls back to
* gmin stepping. At 0.34 V/ms the displacement current of a few pF at OUT is about 1 nA, 1e-5 % of
* full scale.
.param t_hold=100u t_ramp=10m
Vout out 0 pwl(0 1.2 {t_hold} 1.2 {t_hold + t_ramp} 4.6)
.csparam t_stop={t_hold + t_ramp}
.csparam t_step={t_ramp / 200}
Xdac vdd vhh 0 out iref code selidxa selidxb tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc dec dac_dc

.control
option klu

tran $&t_step $&t_stop 0 $&t_step
let i_out = -i(Vout)
meas tran i_ref find i_out when v(out)=2.5
let deviation = abs(i_out / i_ref - 1) * 100
meas tran fs_dev_pct max deviation
let sum_fs_1v2_v = v(xdac.xcore.sum)[0]
echo "sum_fs_1v2_v = $&sum_fs_1v2_v"
let full_scale_ma = i_ref * 1e3
echo "full_scale_ma = $&full_scale_ma"
let v_out = v(out)
set wr_singlescale
set wr_vecnames
wrdata compliance.txt v_out i_out
.endc
.end
