pad_leak: leakage of the pad diodes at OUT at 85 C, with OUT at 4.6 V and at VHH
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include spice/sol_stage.spice

* SUPPLIES AND CORNER
.temp 85
Vdd vdd 0 1.89
Vhh vhh 0 5.25
Irep irep 0 31.25u

* OUTPUT THROUGH THE LASER'S SERIES RESISTANCE
Vout out_s 0 4.6
Rout out_s out 5

* STAGE
* SUM carries only the keeper's current, as at code 0.
X1 sum out vhh vdd irep 0 sol_stage

.control
set num_threads=1

* The kit's junction cards carry rs near 1e-12 ohm at these areas. ngspice then loses current
* to rounding at an anode near 4 V, so rs is set to zero before the first analysis.
altermod x1.xdw1:diodeint rs=0
altermod x1.xdw2:diodeint rs=0
altermod x1.xdw3:diodeint rs=0
altermod x1.xdwr:diodeint rs=0
altermod x1.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod x1.xdup:pdiode rs=0
altermod x1.xddn:ndiode rs=0
altermod x1.xdscrk:ndiode rs=0
altermod x1.xdscra:pdiode rs=0

foreach level 4.6 5.25
  alter Vout dc = $level
  op
  let ddn = -@d.x1.xddn.dsky130_fd_pr__diode_pw2nd_05v5[id] * 1e9
  let scr = -@d.x1.xdscrk.dsky130_fd_pr__diode_pw2nd_05v5[id] * 1e9
  let dup = -@d.x1.xdup.dsky130_fd_pr__diode_pd2nw_05v5[id] * 1e9
  let total = abs(ddn) + abs(scr) + abs(dup)
  echo "ddn_leak_na_$level = $&ddn"
  echo "scr_leak_na_$level = $&scr"
  echo "dup_leak_na_$level = $&dup"
  echo "pad_leak_na_$level = $&total"
end
.endc
.end
