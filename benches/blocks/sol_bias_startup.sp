sol_bias start-up at ss: VBN, VCN, VSW and the full-scale output after EN rises
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/sol_bias.spice
.include spice/sol_msb.spice
.include spice/sol_lsb.spice
.include spice/sol_ref.spice
.include spice/sol_drv.spice
.include spice/sol_cmp.spice
.include spice/sol_array.spice
.include benches/lib/laser.spice
.include benches/lib/reference.spice
* The stage's LVS netlist has no well diodes, as in the extracted stage of the whole-DAC benches.
.include spice/lvs/sol_stage.spice
.param vdd=1.71 vhh=4.75
.temp -20
.save v(iref) v(vbn) v(vcn) v(vsw) v(enb) i(v.xlaser.vdrop)

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vhh vhh 0 {vhh}
Vref ref_s 0 {vdd}
Xreference ref_s iref 0 reference
Cref iref 0 1p

* LOGIC PINS
* EN rises at 100 ns. Code 255 and every MSB at trim code 8, nothing steered to the comparator.
Ven ena_s 0 pwl(0 0 100n 0 100.5n {vdd})
Rena ena_s ena 1k
Vhigh high_s 0 {vdd}
Rhigh high_s high 100
Vlow low_s 0 0
Rlow low_s low 100

* CORE AS IN SOL_CORE
Xenable ena 0 0 vdd vdd enb sky130_fd_sc_hd__buf_2
Xclock low 0 0 vdd vdd ckb sky130_fd_sc_hd__buf_2
Xbias vdd 0 iref enb vbn vcn vsw irep sol_bias
Xarray sum cala calb vdd 0 vsw vbn vcn
+ high high high high high high high high high high high high high high high high high high high
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low high low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high low low low high low low low high
+ sol_array
Xstage sum out vhh vdd irep 0 sol_stage
Xcomparator vdd 0 cala calb ckb enb dec sol_cmp
Xlaser vhh out 0 laser

.control
tran 0.2n 3u 0 1n

* FINAL VALUES AND PEAKS
meas tran vbn_end avg v(vbn) from=2.9u to=3u
meas tran vcn_end avg v(vcn) from=2.9u to=3u
meas tran vsw_end avg v(vsw) from=2.9u to=3u
meas tran iref_end avg v(iref) from=2.9u to=3u
meas tran out_end avg i(v.xlaser.vdrop) from=2.9u to=3u
meas tran vbn_peak max v(vbn) from=100n to=3u
meas tran iref_peak max v(iref) from=100n to=3u
meas tran vsw_peak max v(vsw) from=100n to=3u
meas tran out_peak max i(v.xlaser.vdrop) from=100n to=3u

* SETTLING FROM THE EN EDGE
* Bands: 1 mV on VBN, 2 mV on VCN, 5 mV on VSW, and a quarter LSB (7.8 uA) on the output.
let vbn_error = abs(v(vbn) - vbn_end)
let vcn_error = abs(v(vcn) - vcn_end)
let vsw_error = abs(v(vsw) - vsw_end)
let out_error = abs(i(v.xlaser.vdrop) - out_end)
meas tran vbn_ready when vbn_error=1m fall=last
meas tran vcn_ready when vcn_error=2m fall=last
meas tran vsw_ready when vsw_error=5m fall=last
meas tran out_ready when out_error=7.8125u fall=last
let vbn_settle_us = (vbn_ready - 100.25n) * 1e6
let vcn_settle_us = (vcn_ready - 100.25n) * 1e6
let vsw_settle_us = (vsw_ready - 100.25n) * 1e6
let out_settle_us = (out_ready - 100.25n) * 1e6
meas tran out_at_900n find i(v.xlaser.vdrop) at=1.0u
let out_error_900n_lsb = (out_at_900n - out_end) / 31.25u
let full_scale_ma = out_end * 1e3
let out_peak_ma = out_peak * 1e3
let out_overshoot_lsb = (out_peak - out_end) / 31.25u
echo "vbn_settle_us = $&vbn_settle_us"
echo "vcn_settle_us = $&vcn_settle_us"
echo "vsw_settle_us = $&vsw_settle_us"
echo "out_settle_us = $&out_settle_us"
echo "out_error_900n_lsb = $&out_error_900n_lsb"
echo "full_scale_ma = $&full_scale_ma"
echo "out_peak_ma = $&out_peak_ma"
echo "out_overshoot_lsb = $&out_overshoot_lsb"
.endc
.end
