pad_vhh_fall: current of the pad diode to VHH as VHH falls from 5.25 V to 0 V with OUT held at 5.25 V through the laser's 5 ohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sol_stage.spice

* SUPPLIES
Vdd vdd 0 1.8
Vhh vhh_s 0 5.25
Rhh vhh_s vhh 0.1
Irep irep 0 31.25u

* PAD HELD BY THE LASER'S SERIES RESISTANCE AND PAD CAPACITANCE
Vhold hold 0 5.25
Rlaser hold out 5
Cpad out 0 1p

* STAGE
* SUM is open, as with the DAC at code 0.
Xstage sum out vhh vdd irep 0 sol_stage

.control
set num_threads=1
option klu

* The kit's junction cards carry rs near 1e-12 ohm at these areas, so rs is set to zero
* before the first analysis to keep the diode currents exact near 5 V.
altermod xstage.xdw1:diodeint rs=0
altermod xstage.xdw2:diodeint rs=0
altermod xstage.xdw3:diodeint rs=0
altermod xstage.xdwr:diodeint rs=0
altermod xstage.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xstage.xdup:pdiode rs=0
altermod xstage.xddn:ndiode rs=0
altermod xstage.xdscrk:ndiode rs=0
altermod xstage.xdscra:pdiode rs=0

* The fall is slow against every time constant of the stage but the pad's, so it is taken as a DC sweep.
save v(vhh) v(out) @d.xstage.xdup.dsky130_fd_pr__diode_pd2nw_05v5[id]

* VDD at 1.8 V first: the case with VDD at 0 V converges only from its end state.
foreach level 1.8 0
  if $level = 0
    alter Vdd dc = 0
    alter Irep dc = 0
  end
  dc Vhh 0 5.25 0.05
  let dup_ua = @d.xstage.xdup.dsky130_fd_pr__diode_pd2nw_05v5[id] * 1e6
  let top = length(dup_ua) - 1
  let dup_top_ua = dup_ua[top]
  let dup_bottom = dup_ua[0] / 1000
  meas dc vhh_1ua_v find v(vhh) when dup_ua=1 fall=last
  echo "dup_at_vhh_top_ua_vdd$level = $&dup_top_ua"
  echo "vhh_at_1ua_v_vdd$level = $&vhh_1ua_v"
  echo "dup_at_vhh_0_ma_vdd$level = $&dup_bottom"
end
.endc
.end
