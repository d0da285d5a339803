# Soltrack

Soltrack is an 8-bit current DAC that sets the bias current of a laser diode in the transmitter of a
SKY130 optical-link chip. It sinks up to 8 mA (1 LSB = 31.25 uA) from the laser cathode, whose anode
sits on the 5 V rail VHH. The output is three 1.8 V NMOS devices stacked in isolated p-wells, with a
gate-bias network that tracks the output, so the cathode can sit anywhere from 0 V to VHH without any
device seeing more than 1.98 V. At start-up the logic trims each of the 15 unary MSB sources against a
reference unit with a StrongARM comparator, searching twice with the loads swapped so that the
comparator's offset cancels. Both 5 V pins are protected without relying on a stacked device
breaking down: a clamp of three stacked tiers holds VHH, and OUT has a diode up to VHH, a diode
from VSS and an embedded SCR beside it.

```
            VDD 1.8 V                                                     VHH 5 V
             |                                                               |
 IREF --> sol_bias --VBN VCN VSW--> sol_array ------- SUM --> sol_stage ------ OUT --|<|-- VHH
             |   \                  15 MSB + trims           3 stacked NMOS,    |          laser
             |    +-- IREP (1 LSB) -----------------------> G1 replica,         +--|>|-- VHH   pad diodes
             |                      LSB 8 4 2 1, REF         gates track OUT    +--|<|-- VSS   and SCR
             |                        |         |
 CODE EN --> sol_ctrl (RTL) --> sol_drv x20    CALA CALB --> sol_cmp (2 kOhm loads, StrongARM)
 TRIM_IN       ^                                                   |
 CLK           +--------------------------- DEC -------------------+      VHH -- sol_clamp -- VSS
```

The leaf cells are xschem schematics in xschem/, netlisted into spice/ by `make netlists`. The
stacked stage sol_stage with the pad's protection, the comparator sol_cmp and the VHH clamp
sol_clamp are also drawn in Magic, and every whole-DAC bench simulates their extracted netlists.
The stage and the clamp are simulated from Magic's netlists with parallel fingers folded and the
kit diodes' near-zero series resistance removed (scripts/sim_netlist.py, built by `make layout`). spice/sol_array.spice and spice/soltrack.spice are hand-written levels above them;
soltrack.spice holds sol_core (the analog part) and soltrack (sol_core with the logic attached through d_cosim).
The logic is SystemVerilog in rtl/, built into an ngspice d_cosim library with Verilator.

## Results

The table comes from the CI run of commit ce5f462 on a clean clone with an empty HOME (`.ci/run`,
2026-12-24), made from its report by scripts/results_table.py. A worst figure is the worst over the
three corners (tt 1.8 V 27 C, ss 1.71 V -20 C, ff 1.89 V 85 C) and, where a row has samples, over
its mismatch samples. Every transistor figure comes from the schematic of the leaf cells with the
stage (and its pad protection), the comparator and the VHH clamp extracted (Magic, capacitance
only). Model rows take their figures from block simulations at the same corner, the logic rows
come from the RTL, and the flow rows from the routed logic. doc/datasheet.md gives the figures in
full.

| row | worst figure, where | view | status |
|---|---|---|---|
| inl | 0.279377 LSB (at most 0.5) at tt sample 2 | schematic, stage, comparator and clamp extracted | met |
| model_agree | 0.00639235 LSB (at most 0.15) at ff sample 2 | model against schematic, stage, comparator and clamp extracted | met |
| compliance | 0.02208906 % (at most 0.5) at ff | schematic, stage, comparator and clamp extracted | met |
| settle | 54.6 ns (at most 100) at ff | schematic, stage, comparator and clamp extracted | met |
| bias_stability | 64.3779 degrees (at least 45) at ff | schematic, stage, comparator and clamp extracted | met |
| stress_sweep | 1.59765 V (at most 1.98) at ss vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_step | 1.68814 V (at most 1.98) at ff vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_off | 1.68716 V (at most 1.98) at ss vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| ripple_vdd | 0.0705618 % of full scale (at most 0.1) at ss f_ripple=10000000.0 | schematic, stage, comparator and clamp extracted | met |
| idd | 0.311556 mA (at most 0.4) at tt | schematic, stage, comparator and clamp extracted | met |
| codes | 0.0194886 LSB (at most 0.5) at ff | schematic, stage, comparator and clamp extracted | met |
| cal_tr | 0 trim codes (at most 1) at tt sample 1 | schematic, stage, comparator and clamp extracted | met |
| cal_time | 36.695 us (at most 50) at tt | RTL with the model | met |
| logic_bench | 0 (at most 0) at tt | RTL with the model | met |
| logic_reset | 0 (at most 0) at tt | RTL | met |
| flow_route | 0 (at most 0) at tt | routed logic (OpenROAD) | met |
| flow_setup | 9.3805 ns (at least 0) at tt | routed logic (OpenROAD) | met |
| flow_hold | 0.1189 ns (at least 0) at tt | routed logic (OpenROAD) | met |
| inl_xtemp | 0.293853 LSB (at most 0.5) at tt sample 2 | schematic, stage, comparator and clamp extracted | met |
| stress_ramp | 1.79983 V (at most 1.98) at ss vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_ramp_network | 1.88996 V (at most 1.98) at ff vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_ramp_vhh_pin | 0.03344445 mA (at most 1) at ss vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_ramp_clamp | 1.8481 V (at most 1.98) at ff vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_ramp_clamp_trigger | 1.8453 V (at most 1.98) at ff vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_ramp_out_low | -1.000237e-05 V (at least -0.3) at ss vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_off_out_low | 5.209571 V (at least -0.3) at ss vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_step_out_low | 4.002202 V (at least -0.3) at tt vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_sweep_network | 1.89 V (at most 1.98) at ff vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_step_network | 1.89933 V (at most 1.98) at ff vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| stress_off_network | 1.89002 V (at most 1.98) at ff vhh=5.25 | schematic, stage, comparator and clamp extracted | met |
| supply_coupling_model | 0.0444266 % of full scale (at most 0.1) at ss | model, AC run of the schematic, stage, comparator and clamp extracted | met |
| cal_residue | 0.292825 LSB (at most 0.5) at ss sample 1 | model, blocks simulated on the schematic with the comparator extracted | met |
| ripple_vhh (stretch) | missed on the schematic: 0.30503 % of full scale (at most 0.05) at ss f_ripple=10000000.0 | | |
| dnl_yield (stretch) | met on the schematic: 100 % (at least 99) at tt sample 1 | | |

Verdict of that run: PASS.

signoff/sol_stage.toml, signoff/sol_cmp.toml and signoff/soltrack.toml ended SIGNOFF PASS in that
run. signoff/sol_clamp.toml ended SIGNOFF PASS on a clean clone of 9716ffe (`make setup`, then
`signoff run signoff/sol_clamp.toml`), with the clamp's figures equal to that run's. Every block is
DRC clean and LVS matched. On their extracted netlists stage_compliance reads 0.0156 % (at most 0.5)
at ff, cmp_decide 9.47 ns (at most 25) at ss_hot_rhigh, and the pad's discharge rows 1.83 V on
the stack for a positive 2 kV discharge into OUT and 0.29 V for a negative one (at most 1.98), both
at ss. The clamp's rows are met at every corner: VHH at most 5.11 V from the first nanosecond of a
2 kV discharge (at most 5.9), 0.83 uA standby, 20 uA on a 1 us ramp, release 6.8 us after a
10 ns edge and 1.85 V on its devices, all at their worst corners. Every planted fault was caught:
one in each block configuration and four in soltrack.toml. In the whole DAC every row is met at
every corner and sample, with the clamp and the pad's protection in place. idd is measured in the
hold state with every trim at code 8, the state that a calibration leaves. A trim source whose bit
is low is off and draws nothing from VDD.

- ripple_vhh (stretch, gates nothing) reads 0.305 % at ss and 10 MHz (0.281 % tt, 0.258 % ff),
  against 0.155 % before the pad's diode to VHH, whose junction capacitance carries the ripple's
  C dV/dt into OUT (signoff/pending).
- dnl_yield (stretch) is met: 100 % of 500 model seeds are within 0.5 LSB of DNL at every corner.

## Layout of the stage

The stacked stage is drawn in Magic by layout/sol_stage.tcl (`make layout`, which writes
build/layout/sol_stage.gds) with the kit's device generators. M1, M2 and M3 each sit in their own
p-well with a tap ring tied to the device's source, inside one deep n-well whose ring is tied to VHH.
The replica MREP has a p-well of its own. RUPPER and RLOWER are one interdigitated array with a
dummy at each end, and the MIM capacitors of the tracking network lie over it. The pad's diode to
VHH (2000 um2 of P+ in n-well) sits in the same deep n-well above M3. The diode from VSS (2000 um2 of
N+ in the substrate, ringed by a p-tap at VSS) and the SCR's junctions, with an n-well of their own,
sit outside it, each under the kit's diode marker so that Magic extracts it. The OUT wiring is sized
for 1.33 A at 2e7 A/cm2 (19 um of metal 2 or 8 um of metal 3). signoff/sol_stage.toml signs the stage
off alone (DRC, LVS against spice/lvs/sol_stage.spice, stage_compliance and the pad's two discharge
rows on the extracted netlist), and signoff/soltrack.toml simulates the extracted stage in every
whole-DAC bench.

![sol_stage layout](doc/sol_stage_layout.png)

The plot is made by doc/layout_png.py (`make layout-png`).

## Layout of the comparator

The comparator is drawn by layout/sol_cmp.tcl (`make layout`, build/layout/sol_cmp.gds) with the
kit's device generators, as one row of devices over a channel of metal 2 tracks. The latch, its
resets and its output buffers are mirrored about the tail, which is split in two halves. The lvt
input pair is split in halves placed A B about the tail and B A after it, so both halves share its
centroid. Each load is two res_high_po segments, and the four segments are interdigitated A B A B
between a dummy at each end. The latch nodes run on tracks of equal span between VSS shields, and
the lengths of a few of them (`balance` in the script) are trimmed from the extracted offset. Without
mismatch the extracted comparator's offset is then 0.15 uA at tt, -0.01 uA at ss and 0.24 uA at ff
(comparator offset deck, commit b5200a3). At ff 0.2 fF on one latch node moves the threshold by
more than 1 uA, so those lengths must be measured again after any change of sizes or order in the
row. The cell covers 16,214 um2.
signoff/sol_cmp.toml signs it off alone (DRC, LVS against spice/sol_cmp.spice, and cmp_decide on
the extracted netlist), and signoff/soltrack.toml simulates the extracted comparator in every
whole-DAC bench and in the model's block runs.

![sol_cmp layout](doc/sol_cmp_layout.png)

The plot is made by doc/layout_png.py (`make layout-png`).

## Layout of the VHH clamp

The clamp is drawn by layout/sol_clamp.tcl (`make layout`, build/layout/sol_clamp.gds). Its three
3000 um devices (200 fingers of 15 um) lie one above the other, each in its own p-well with a tap
ring at its source and its detector NMOS beside it, inside one deep n-well ringed at VHH. Metal 2
plates as wide as the devices join them, and the tiers' resistors, capacitors and gate drivers lie
beside the stack. The drivers of the two lower tiers are PMOS whose n-wells sit at N1 and N2, so they
are placed outside the deep n-well in n-wells of their own. The metal holds a 150 ns pulse to 60 mA
per um of metal 1 or metal 2 width, a sixth of the fusing density of 0.36 um of aluminium. The cell
covers 60,070 um2. signoff/sol_clamp.toml signs it off alone: DRC, LVS against
spice/lvs/sol_clamp.spice, and its rows on the extracted netlist.

![sol_clamp layout](doc/sol_clamp_layout.png)

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's
ranges, outside CI (benches/crossings/crossings.toml; the corners' own VHH). The figures below come
from the run on commit fe9d177 (schematic cells, with the stage, comparator and clamp extracted).
scripts/crossings_table.py writes the full table into build/crossings/table.md.

| crossing | comparator, DEC for +1 / -1 uA, CALA | compliance fs_dev_pct | stress_sweep vmax_v, network | codes err_lsb, full scale | bias_loop pm_deg, iref_v |
|---|---|---|---|---|---|
| ss, -20 C, 1.71 V, VHH 4.75 V | 1.71 / 0.00 V, 0.767 V | 0.0098 % | 1.575 V, 1.71 V | 0.0124 LSB, 7.920 mA | 65.9, 1.180 V |
| ff, 85 C, 1.71 V, VHH 4.75 V | 1.71 / 0.00 V, 0.714 V | 0.0264 % | 1.403 V, 1.71 V | 0.0257 LSB, 7.889 mA | 66.0, 0.940 V |
| ss, -20 C, 1.71 V, res and cap low | 1.71 / 0.00 V, 0.904 V | 0.0107 % | 1.572 V, 1.71 V | 0.0128 LSB, 7.921 mA | 64.4, 1.180 V |
| ff, 85 C, 1.89 V, res and cap high, VHH 5.25 V | 1.89 / 0.00 V, 0.757 V | 0.0207 % | 1.516 V, 1.89 V | 0.0199 LSB, 7.912 mA | 67.4, 0.936 V |

Every block works at every crossing. The comparator decides both ways at each of them, including
the slow, cold crossing with low resistors where the earlier PMOS input pair made no decision.
Its decision time at its own corners, which include slow at 85 C with high resistors, is the
cmp_decide row of signoff/sol_cmp.toml.

## INL over eight samples

`make inl-samples` runs inl on eight mismatch samples at each corner, outside CI, and
scripts/inl_samples_table.py writes every figure, misses too, into build/inl_samples/table.md. The
run below was made on commit fe9d177 (schematic cells, with the stage, comparator and clamp
extracted). Every sample meets 0.5 LSB for INL and 0.15 LSB for the model's agreement. The MSBs are
counted from 0, and a moved code is a trim code other than 8.

| corner | sample | inl_lsb | dnl_lsb | model_err_lsb | moved codes | reference_lsb | minutes |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.180 | 0.127 | 0.0031 | MSB 1 to 7 | 16.039 | 6.3 |
| tt | 2 | 0.279 | 0.242 | 0.0036 | MSB 13 to 9, 14 to 9 | 16.151 | 6.4 |
| tt | 3 | 0.163 | 0.073 | 0.0037 | none | 16.091 | 5.3 |
| tt | 4 | 0.125 | 0.080 | 0.0033 | none | 16.028 | 5.1 |
| tt | 5 | 0.191 | 0.174 | 0.0036 | MSB 2 to 9 | 16.135 | 4.3 |
| tt | 6 | 0.112 | 0.133 | 0.0039 | none | 16.121 | 5.1 |
| tt | 7 | 0.306 | 0.264 | 0.0032 | MSB 4 to 9, 5 to 9, 7 to 9, 10 to 9, 13 to 9 | 16.163 | 3.6 |
| tt | 8 | 0.120 | 0.079 | 0.0033 | none | 16.104 | 3.7 |
| ss | 1 | 0.182 | 0.167 | 0.0030 | none | 16.064 | 9.3 |
| ss | 2 | 0.188 | 0.264 | 0.0035 | MSB 3 to 9, 6 to 9, 13 to 9, 14 to 9 | 16.185 | 4.5 |
| ss | 3 | 0.179 | 0.090 | 0.0037 | none | 16.118 | 7.2 |
| ss | 4 | 0.134 | 0.073 | 0.0031 | none | 16.049 | 3.8 |
| ss | 5 | 0.190 | 0.174 | 0.0035 | MSB 2 to 9 | 16.166 | 9.3 |
| ss | 6 | 0.119 | 0.154 | 0.0040 | none | 16.150 | 4.3 |
| ss | 7 | 0.299 | 0.272 | 0.0030 | MSB 4 to 9, 5 to 9, 7 to 9, 10 to 9, 13 to 9 | 16.198 | 2.7 |
| ss | 8 | 0.137 | 0.099 | 0.0033 | none | 16.134 | 3.6 |
| ff | 1 | 0.167 | 0.137 | 0.0055 | MSB 1 to 7 | 16.018 | 5.8 |
| ff | 2 | 0.123 | 0.159 | 0.0064 | MSB 13 to 9 | 16.121 | 5.2 |
| ff | 3 | 0.143 | 0.076 | 0.0066 | none | 16.067 | 5.2 |
| ff | 4 | 0.111 | 0.085 | 0.0059 | none | 16.009 | 4.4 |
| ff | 5 | 0.199 | 0.174 | 0.0062 | MSB 2 to 9 | 16.107 | 4.0 |
| ff | 6 | 0.111 | 0.112 | 0.0068 | none | 16.094 | 4.1 |
| ff | 7 | 0.239 | 0.246 | 0.0057 | MSB 5 to 9, 10 to 9 | 16.132 | 3.1 |
| ff | 8 | 0.101 | 0.061 | 0.0058 | none | 16.078 | 2.8 |

Eleven of the 24 samples move between one and five trim codes, and on each of them the model
agrees within 0.0064 LSB, as closely as on the samples of the same corner that move none. tt and
ss sample 7 read the highest INL, 0.31 and 0.30 LSB, where the model puts the INL with every trim
at code 8 at 0.16 and 0.18 LSB. On both the reference unit reads 0.16 to 0.20 LSB above 16 binary
LSBs and five MSBs move up a code to follow it. That is the cost of the calibration rule at the
built MSB spread (C4 in doc/design_review.rst). The model takes each MSB's own trim sources. The
minutes are wall minutes with six runs at once, beside `make crossings` and a cal_tr run for the
first few minutes.

## Comparator offset

`make comparator-offset` bisects the offset of the extracted comparator on 30 mismatch samples at
each corner, outside CI, and scripts/reference_offset.py sizes the reference unit's centring offset
from their spread (build/offset/reference_offset.txt). The run was made on commit 32278f8, whose
comparator is that of the CI run above.

| corner | offset, 1 sigma | range | against the plan's budget |
|---|---|---|---|
| tt | 0.102 LSB (3.18 uA) | -0.214 to +0.183 LSB | missed (0.08 LSB) |
| ss | 0.100 LSB (3.11 uA) | -0.211 to +0.171 LSB | missed (0.08 LSB) |
| ff | 0.106 LSB (3.31 uA) | -0.221 to +0.195 LSB | missed (0.08 LSB) |

Over all 90 samples the spread is 0.101 LSB, and the offset that minimises the largest common
residue is 0.0626 LSB (0.0624 LSB left, against 0.125 LSB without it). The drawn reference is 0.08
LSB large, the nearest 5 nm step of its fingers, which leaves 0.080 LSB, so the reference stays as
it is. The offset is cancelled by the swap, and the 0.08 LSB budget is a stretch row of the offset
configuration only; doc/failures.md keeps the miss.

## Notes for an integrator

- The IREF pin sits 0.53 V below VDD at ss (1.18 V), 0.74 V at tt and 0.95 V at ff (bias_loop in
  the CI run of ce5f462). The benches feed IREF from a PMOS mirror on a quiet supply at VDD's DC
  value, so ripple_vdd holds for a reference that does not follow VDD's ripple. A source on the
  rippling VDD adds its share; the datasheet's IREF feed note gives the output resistance it needs.
- With 1 pF on IREF, as the benches feed it, the loop that drives VBN has 64.4 to 67.4 degrees of
  phase margin at the three corners (bias_stability, same run).
- After EN rises with a code already set, the full-scale current settles within a quarter LSB in
  0.49 to 0.58 us, peaking at most 5 uA above its final value (block deck sol_bias_startup at ss
  and copies at tt and ff, schematic with the stage's LVS netlist, run on commit 5eb1eb4). The
  benches apply their first code about 1 us after reset.
- VDD and VHH may come up in either order. The stack stays within 1.98 V for VHH ramps of 1, 10
  and 100 us with VDD at 0 V, for VHH ramps of 1 and 10 us with VDD up at code 0 and at full
  scale, for VDD rising after VHH and for VHH falling with VDD on (stress_ramp, CI run of 65da7b3:
  1.80 V on the stack at ss and 1.89 V on the network at ff).
- The calibration comparator decides at every corner and crossing of the specification's ranges,
  within 9.5 ns of its clock (cmp_decide, extracted). The logic samples DEC 50 ns after the clock
  rises.
- VHH must rise in 1 us or slower. On such ramps the VHH clamp stays off, and at 5.25 V it draws
  0.68 to 0.83 uA. A 100 ns edge with VDD up fires the clamp and overstresses the stage; no bench
  of the project runs that case. On the clamp alone a 10 ns edge to 5.25 V fires it, and it then
  draws about 1.3 A from the supply until it lets go 4.7 to 6.8 us later (clamp_release). The
  datasheet's ESD section lists the path for each pin pair and what was not simulated.
- OUT must not be driven more than about 0.5 V above VHH, where the pad's diode to VHH conducts.

## Logic flow

sol_ctrl is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts under
$FLOW_HOME, platform sky130hd). flow/run_flow.py runs the flow into the folder it is given, times the
final layout at each corner on its own, and prints three figures. `make flow` runs it into
build/flow.

| figure | what it counts |
|---|---|
| route_violations | violations left by the detailed router, antenna violations of the routed nets, and items of the flow's KLayout DRC of the final GDS (back-end and grid rules) |
| setup_slack_ns | worst setup slack of the slow and the fast corner, 10 MHz clock, 5 % derate |
| hold_slack_ns | worst hold slack of the slow and the fast corner, 5 % derate |

Each corner is timed in an OpenROAD session of its own on 6_final.odb and the flow's extracted
6_final.spef, with sky130_fd_sc_hd__ss_100C_1v60 for the slow corner and ff_n40C_1v95 for the fast
one. The flow itself repairs both corners at once, with a hold margin of 0.1 ns.

- flow/constraint.sdc sets the 10 MHz clock and derates cells and nets by 0.95 early and 1.05 late.
  Port delays count from the mean clock arrival at the registers (/opt/signoff/sdc.tcl), so
  flow/post_cts.tcl reads the SDC again once the tree is built and repairs timing there.
- en is asynchronous. It is bounded to 10 ns into the synchroniser's first register and has no
  hold check, and this bound sets the worst setup slack.
- dec counts from the falling clock edge, because the comparator fires on cmp_ck.
- The parasitics come from the flow's single set of extraction rules, so both corners see the
  same RC.
- The detailed router reuses the pin access of global routing (flow/config.mk), which halves its
  time. A cell inserted after global routing, such as an antenna diode, stops the route with an
  error.

Everything runs on one thread. The clean-clone CI run of a75c5f3 gave route_violations = 0,
setup_slack_ns = 9.3805 (slow corner, en into the synchroniser's first register) and
hold_slack_ns = 0.1189 (fast corner, code[0] into its register) in 4.7 minutes on one core.
Detailed routing takes about 2.6 minutes of it and global routing 1.2, most of which is the pin
access of the cells (a separate run of `make flow`).

## Running it

The project needs the machine's chip tools on PATH: ngspice 45, xschem, Magic, Netgen, Verilator,
Icarus Verilog, OpenROAD, Yosys and KLayout, the sky130A PDK under $PDK_ROOT, OpenROAD-flow-scripts
under $FLOW_HOME, and `signoff`, the project's sign-off command.
signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make typical` | sets up (netlists, d_cosim library, layouts, Python packages) and runs the whole DAC with its logic at the typical corner, printing its figures |
| `make check` | sets up, runs the Python and RTL tests and the array's two DC checks (`make array-check`: the reference unit against the binary section, and each MSB's trim step from code 7 to 8), prints signoff/pending, then `signoff run` on signoff/sol_stage.toml, signoff/sol_cmp.toml, signoff/sol_clamp.toml and signoff/soltrack.toml, whose verdict ends the output |
| `make crossings` | the short benches at the crossings of the specification's ranges (table above) |
| `make inl-samples` | inl on eight samples at each corner (table above) |
| `make comparator-offset` | the comparator's offset over 30 samples at each corner, and the reference offset sized from it |
| `make layout`, `make layout-png` | the GDS of the stage, the comparator and the clamp in build/layout, the simulated netlists of the stage and the clamp in build/extracted, and the plots in doc/ |
| `make flow` | sol_ctrl through the stock OpenROAD flow into build/flow, printing its routing violations and worst slacks |
| `make logic-bench` | the cocotb bench of sol_ctrl around the model, in Icarus |
| `make datasheet` | the datasheet's plots from the run folders of a signoff run |

On a fresh machine with the chip tools, two commands set up and test everything: `make setup`
(netlists, the d_cosim library, the layouts and the Python packages of requirements.txt:
pytest, NumPy and cocotb) and then `make check`. `.ci/run` does the same from a clean clone and
installs make, Python and pip with apt if they are missing.

`make check` is the test command, and CI (.ci/run) calls it after regenerating the netlists and
checking them against the committed ones. `make blocks` runs the development decks of single
blocks in benches/blocks/, which CI does not run.

## Run time

The minutes of each bench and corner in the CI run of commit ce5f462 on a clean clone with an
empty HOME, summed over samples and swept parameters, from its run folders by
scripts/bench_minutes.py. That run gave the results table above. The whole `.ci/run` took 34.4
minutes on 8 cores and 194.7 core-minutes of user time (4.6 more of system time), over the budget
of 30 minutes and 150 core-minutes. The longest single run was the OpenROAD flow with 11.7 minutes.

| bench | tt | ss | ff |
|---|---|---|---|
| bias_loop | 1.5 | 1.5 | 1.4 |
| cal_time | 0.0 |  |  |
| cal_tr | 13.3 |  |  |
| codes | 3.0 | 2.7 | 2.7 |
| compliance | 0.4 | 0.5 | 0.3 |
| flow | 11.7 |  |  |
| idd | 1.5 |  |  |
| inl | 7.6 | 9.2 | 7.2 |
| inl_xtemp | 8.0 |  |  |
| logic_bench | 0.0 |  |  |
| logic_reset | 0.0 |  |  |
| ripple_vdd | 7.4 | 7.1 | 6.6 |
| ripple_vhh | 5.8 | 5.8 | 5.8 |
| settle | 3.6 | 3.8 | 3.8 |
| stress_off | 3.1 | 2.9 | 2.7 |
| stress_ramp | 3.4 | 3.7 | 3.3 |
| stress_step | 4.0 | 3.8 | 3.7 |
| stress_sweep | 1.3 | 1.2 | 0.9 |
| yield | 7.9 | 8.5 | 7.1 |

Total: 180 core-minutes.

The machine ran slower in that run than in the CI run of d094920 (21.9 minutes and 125.5
core-minutes), whose circuits differ only in the trim sources. The OpenROAD flow, which no circuit
touches, took 11.7 core-minutes against 6.0, and every bench took 1.3 to 2.3 times as long except
inl at ss (9.2 core-minutes against 13.0), whose new mismatch draws fall back to gmin stepping at
fewer codes. idd at tt, run alone on the same day, took 1.5 minutes after the change to the trim
sources, and the same within 5 seconds before it, against 0.9 in the run of d094920. Runs of the
same circuits had already varied by up to 40 % (doc/failures.md), so the budget holds at this
machine's usual speed and is missed when the machine runs a third or more slower.

The ss sweeps of inl still fall back to gmin stepping at some codes. On decks that toggle one bit,
shunts on every block's nodes, iteration limits up to 400, spice3 gmin stepping and a gmin of 10 or
100 pS did not remove those fallbacks. An rshunt of 100 MOhm on every node removed most of them,
but it loads each node with 10 nS, so it is not used.

## Layout of the project

| folder | holds |
|---|---|
| xschem/ | leaf schematics |
| spice/ | netlisted leaves (generated, each says so in its first line), the LVS netlists of the stage and the clamp in lvs/, sol_array and soltrack |
| layout/ | sol_stage.tcl, sol_cmp.tcl and sol_clamp.tcl, the Magic scripts that draw the stage, the comparator and the VHH clamp; extract.toml, which only writes Magic's netlists for the simulated ones |
| rtl/ | sol_ctrl.sv, its d_cosim wrapper sol_cosim.sv, and rtl.mk |
| model/ | the behavioural model (dac.py, NumPy only) and the block simulations that give it its figures (characterise.py) |
| flow/ | the OpenROAD flow of sol_ctrl: configuration, constraints and run_flow.py |
| benches/ | signoff decks, the command benches inl.py, yield.py, cal_tr.py and bias_loop.py, bench libraries in lib/, block decks in blocks/, the crossings and comparator offset configurations in crossings/ and offset/ |
| benches/measure/ | measurement scripts (INL, settling, ripple deviation, largest terminal pair) |
| signoff/ | soltrack.toml, sol_stage.toml, sol_cmp.toml, sol_clamp.toml, the locked limits copies, pending |
| tests/ | pytest tests of the measurement scripts, the model and the flow's report reader (inputs in cases/), planted faults in faults/, the RTL testbench and reset test in rtl/, the cocotb bench of sol_ctrl around the model in logic/ |
| doc/ | datasheet, design review table, design failures, the plots and their scripts |
| scripts/ | the generators of the README's tables, the datasheet's plots and the reference offset, and sim_netlist.py, which writes the simulated netlists of the drawn stage and clamp |
