compliance: full-scale current from 1.2 to 4.6 V at the output, array and stage at code 255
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

* OUTPUT HELD BY A SOURCE AND DAC
Vout out 0 2.5
Xdac vdd vhh 0 out iref code selidxa selidxb tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc dec dac_dc

.control
option klu

dc Vout 1.2 4.6 0.05
let i_out = -i(Vout)
meas dc i_ref find i_out at=2.5
let deviation = abs(i_out / i_ref - 1) * 100
meas dc fs_dev_pct max deviation
let sum_fs_1v2_v = v(xdac.xcore.sum)[0]
echo "sum_fs_1v2_v = $&sum_fs_1v2_v"
let full_scale_ma = i_ref * 1e3
echo "full_scale_ma = $&full_scale_ma"
.endc
.end
