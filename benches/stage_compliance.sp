stage_compliance: full-scale current of the stage alone from 1.2 to 4.6 V at the output
* SUPPLIES
Vdd vdd 0 {vdd}
Vhh vhh 0 {vhh}

* ARRAY AT CODE 255
* Norton equivalent of the schematic array at code 255, from a DC sweep and an AC run of SUM
* around 0.65 V at tt, 27 C: 7.971 mA sunk at 0.65 V, 75 kOhm, 1.3 pF at 1 MHz.
Iarray sum 0 7.962m
Rarray sum 0 75k
Carray sum 0 1.3p

* REPLICA FEED
* One LSB sunk from IREP, as sol_bias does.
Irep irep 0 31.25u
Rrep irep 0 100Meg

* OUTPUT HELD BY A SOURCE AND STAGE
Vout out 0 2.5
Xstage sum out vhh vdd irep 0 sol_stage

.control
* The extracted stage holds no well junction diodes, only their capacitance, so the rs
* workaround of the whole-DAC benches is not applied here.
option klu

dc Vout 1.2 4.6 0.05
let i_out = -i(Vout)
meas dc i_ref find i_out at=2.5
let deviation = abs(i_out / i_ref - 1) * 100
meas dc fs_dev_pct max deviation
let sum_1v2_v = v(sum)[0]
echo "sum_1v2_v = $&sum_1v2_v"
let full_scale_ma = i_ref * 1e3
echo "full_scale_ma = $&full_scale_ma"
.endc
.end
