sol_stage DC sweep of OUT with an NMOS cascode sink standing in for the array
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sol_stage.spice

* SUPPLIES AND CORNER
.param vdd_level=1.8 vhh_level=5.25
.csparam vhh_level={vhh_level}
.temp 27
Vdd vdd 0 {vdd_level}
Vhh vhh 0 {vhh_level}
Vss vss 0 0
Vout out 0 1.2

* STAGE
X1 sum out vhh vdd irep vss sol_stage

* IREP SINK
Irep irep vss 31.25u

* ARRAY STAND-IN
* A 1:100 cascode mirror. The cascode gate comes from a diode at a fifth of the
* cascode density, so the source sits just above its saturation edge and the sink
* needs about 0.45 V at SUM.
Iarray vdd array_ref 80u
Icas vdd cas_ref 80u
XREF array_ref array_ref vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSRC array_mid array_ref vss vss sky130_fd_pr__nfet_01v8 W=1000 L=1 nf=100 ad=145 as=148 pd=1029 ps=1049.58
XCASREF cas_ref cas_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAS sum cas_ref array_mid vss sky130_fd_pr__nfet_01v8 W=1000 L=0.5 nf=100 ad=145 as=148 pd=1029 ps=1049.58

.control
* The kit's p-well and deep n-well junction subcircuits carry rs = 900e-12, about
* 1e-12 ohm at these areas. ngspice then adds an internal node whose 1e12 S stamp
* loses hundreds of uA to rounding near 4 V, so rs is set to zero here.
altermod x1.xdw1:diodeint rs=0
altermod x1.xdw2:diodeint rs=0
altermod x1.xdw3:diodeint rs=0
altermod x1.xdwr:diodeint rs=0
altermod x1.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0

save out sum vdd vss irep v(x1.n1) v(x1.n2) v(x1.g1) v(x1.g2) v(x1.g3)
+ v(x1.vbn_local) v(x1.g1_replica) v(x1.sum_replica) v(x1.unit_drain) v(x1.pass_gate)
+ v(x1.ladder_foot) v(x1.floor) i(vout) i(vhh) i(vdd)
+ @m.x1.xmtrack.msky130_fd_pr__pfet_01v8[id]

* TERMINAL PAIRS, TWO NAMES A PAIR
set stack_pairs = ( x1.g1 sum x1.n1 sum x1.g1 x1.n1 x1.g2 x1.n1 x1.n2 x1.n1 x1.g2 x1.n2 x1.g3 x1.n2 out x1.n2 x1.g3 out )
set network_pairs = ( x1.n2 out x1.n2 x1.g3 out x1.g3 irep vdd x1.vbn_local irep x1.vbn_local vdd x1.g1_replica irep x1.g1_replica vdd x1.vbn_local vss x1.g1_replica x1.sum_replica x1.sum_replica x1.unit_drain x1.sum_replica vss x1.unit_drain vss x1.unit_drain x1.vbn_local x1.g1_replica x1.pass_gate x1.g1_replica x1.g1 x1.pass_gate x1.g1 x1.pass_gate vdd x1.pass_gate vss x1.ladder_foot vss sum x1.ladder_foot sum vss )

let top = vhh_level - 0.01
set out_top = "$&top"
set vmax_stack = 0
set vmax_network = 0
set ivhh_max_ua = 0

* SWEEPS
* cases 1 to 3: 0, 4 and 8 mA; case 4: IREP off and no array current; case 5: also VDD at 0 V
foreach case 1 2 3 4 5
  if $case = 1
    alter Iarray dc = 0
  end
  if $case = 2
    alter Iarray dc = 40u
  end
  if $case = 3
    alter Iarray dc = 80u
  end
  if $case = 4
    alter Iarray dc = 0
    alter Irep dc = 0
  end
  if $case = 5
    alter Vdd dc = 0
  end
  dc Vout 0 $&vhh_level 0.01

  let worst_stack = 0
  let worst_network = 0
  let second = 0
  foreach node $stack_pairs
    if second = 0
      set first = $node
      let second = 1
    else
      let pair = vecmax(abs(v($first) - v($node)))
      if pair > worst_stack
        let worst_stack = pair
      end
      let second = 0
    end
  end
  foreach node $network_pairs
    if second = 0
      set first = $node
      let second = 1
    else
      let pair = vecmax(abs(v($first) - v($node)))
      if pair > worst_network
        let worst_network = pair
      end
      let second = 0
    end
  end
  let ivhh = vecmax(abs(i(vhh))) * 1e6
  if ivhh > $ivhh_max_ua
    set ivhh_max_ua = "$&ivhh"
  end
  meas dc g1_top find v(x1.g1) at=$out_top
  meas dc g2_top find v(x1.g2) at=$out_top
  meas dc g3_top find v(x1.g3) at=$out_top
  meas dc sum_top find v(sum) at=$out_top
  echo "case $case: stack $&worst_stack network $&worst_network, OUT at VHH: G1 $&g1_top G2 $&g2_top G3 $&g3_top SUM $&sum_top"

  if $case < 4
    if worst_stack > $vmax_stack
      set vmax_stack = "$&worst_stack"
    end
    if worst_network > $vmax_network
      set vmax_network = "$&worst_network"
    end
  end
  if $case = 3
    let iout = -i(vout)
    let ibypass = @m.x1.xmtrack.msky130_fd_pr__pfet_01v8[id]
    meas dc sum_fs_1v2 find v(sum) at=1.2
    meas dc iout_2v5 find iout at=2.5
    meas dc iout_max max iout from=1.2 to=4.6
    meas dc iout_min min iout from=1.2 to=4.6
    meas dc ibypass_1v2 find ibypass at=1.2
    meas dc ibypass_4v6 find ibypass at=4.6
    let fs_dev = 100 * max(iout_max - iout_2v5, iout_2v5 - iout_min) / iout_2v5
    let ib_low = ibypass_1v2 * 1e6
    let ib_high = ibypass_4v6 * 1e6
    set sum_fs_1v2 = "$&sum_fs_1v2"
    set fs_dev_pct = "$&fs_dev"
    set ibypass_1v2_ua = "$&ib_low"
    set ibypass_4v6_ua = "$&ib_high"
  end
  if $case = 4
    set vmax_stack_off = "$&worst_stack"
    set vmax_network_off = "$&worst_network"
  end
  if $case = 5
    set vmax_stack_vdd0 = "$&worst_stack"
    set vmax_network_vdd0 = "$&worst_network"
  end
end

* RESULTS
echo "vmax_stack = $vmax_stack"
echo "vmax_network = $vmax_network"
echo "sum_fs_1v2 = $sum_fs_1v2"
echo "fs_dev_pct = $fs_dev_pct"
echo "ibypass_1v2_ua = $ibypass_1v2_ua"
echo "ibypass_4v6_ua = $ibypass_4v6_ua"
echo "vmax_stack_off = $vmax_stack_off"
echo "vmax_network_off = $vmax_network_off"
echo "vmax_stack_vdd0 = $vmax_stack_vdd0"
echo "vmax_network_vdd0 = $vmax_network_vdd0"
echo "ivhh_max_ua = $ivhh_max_ua"
.endc
.end
