# Soltrack datasheet

Soltrack is an 8-bit current DAC on SKY130 that sets the bias current of a laser diode. It sinks
0 to 7.97 mA (1 LSB = 31.25 uA) from the laser cathode, whose anode sits on the 5 V rail VHH. The
output is three 1.8 V NMOS devices stacked in isolated p-wells with a gate-bias network that tracks
the output, so the cathode can sit anywhere from 0 V to VHH while no device sees more than 1.98 V
between any two terminals. At start-up the logic trims each of the 15 unary MSB sources against a
reference unit with a StrongARM comparator, searching twice with the loads swapped and storing the
rounded average, so the comparator's offset cancels.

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

Every figure below names the run that made it and its view: the model, the schematic of the leaf
cells (with the stage and the comparator extracted, where the bench lists them) or the RTL. Unless
a line says otherwise, the run is the clean-clone CI run of commit ce5f462 (`.ci/run`,
2026-12-24), with the stage, the comparator and the VHH clamp extracted. Figures that name an
earlier run (65da7b3 or a9afa8d) come from circuits whose trim sources still had their switches
into VDD.

## Results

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

The stage, the comparator and the whole DAC ended SIGNOFF PASS. The VHH clamp's rows are met at
every corner (clamp_hbm 5.11 V at ss, at most 5.9), and its configuration ended SIGNOFF PASS on a
clean clone of 9716ffe (`signoff run signoff/sol_clamp.toml` after `make setup`), with the same
figures. Every block is DRC clean and LVS matched on its extracted netlist. Two stretch rows gate
nothing:

- ripple_vhh misses 0.05 % of full scale at 10 MHz (0.305 % at ss). The pad's diode to VHH adds
  about 1.5 pF from VHH to OUT, which doubled the figure, and the laser model's 1 pF pad alone
  carries 0.079 % at that frequency and amplitude.
- dnl_yield is met: 100 % of 500 model seeds reach DNL within 0.5 LSB at every corner, with the
  spreads of two mismatch samples at each.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | core rail, shared with the link's logic |
| VHH | supply | 4.75 to 5.25 V | laser rail; feeds the stage's bias network and the VHH clamp |
| VSS | supply | 0 V | ground |
| OUT | analog | 0 V to VHH | laser cathode, sinks the code's current; specified from 1.2 to 4.6 V |
| IREF | analog in | 31.25 uA | reference current, sunk into the pin from a PMOS mirror on VDD |
| CLK | in | 10 MHz | logic and comparator clock |
| RST_N | in | | asynchronous reset, active low |
| EN | in | | enable; low powers the DAC down; a rise starts a calibration |
| CODE[7:0] | in | | bias code, registered on CLK |
| TRIM_LOAD | in | | high when a calibration would start: take TRIM_IN instead |
| TRIM_IN[59:0] | in | | stored trim codes, four bits for each MSB |
| TRIM_OUT[59:0] | out | | trim codes now held |
| CAL_DONE | out | | high once every trim code is held |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.71 V | 1.8 V | 1.89 V |
| VHH | 4.75 V | 5.0 V | 5.25 V |
| junction temperature | -20 C | 27 C | 85 C |
| CLK | | 10 MHz | |
| IREF | | 31.25 uA | |
| load | laser diode: 1.2 V forward drop, 5 Ohm, 1 pF pad | | |

The corners of every row are tt (1.8 V, 27 C, VHH 5.0 V), ss (1.71 V, -20 C, VHH 4.75 V, resistors
and capacitors high) and ff (1.89 V, 85 C, VHH 5.25 V, resistors and capacitors low).

## Linearity

INL is measured on transistors by a DC sweep of all 256 codes with the trim codes that the model's
two searches give for the same mismatch sample. The model takes the sample's measured sources
(each MSB at trim code 8, the binary sources, the reference through the comparator load), each
MSB's own four trim sources read at its output switch, and the offset and noise of a lone sol_cmp
at the corner. To converge, the sweeps tie every node of the simulated netlist to ground through
10 GOhm, tie the node inside each gate driver's make-before-break pull-down (F11 to F14 of sol_drv)
to VSS through 100 MOhm, and solve every code twice, reading the second solution. The eight code
sweeps of inl and inl_xtemp in the CI run of d094920 agree with those of a9afa8d, which had neither,
to 2.3 nA (7e-5 LSB) at every code but one: code 251 of tt sample 2 differs by 50 nA (0.0016 LSB),
and both solutions of that code in d094920 agree exactly. The 10 GOhm moved no INL by more than
0.0003 LSB (ss sample 1).

| corner, sample | INL, transistors | INL, model | model against transistors | trim codes moved from 8 | INL at trim code 8, transistors (MSB levels) | INL at trim code 8, model |
|---|---|---|---|---|---|---|
| tt 1 | 0.180 LSB | 0.179 LSB | 0.003 LSB | 1 | 0.126 LSB | 0.167 LSB |
| tt 2 | 0.279 LSB | 0.280 LSB | 0.004 LSB | 2 | 0.173 LSB | 0.210 LSB |
| ss 1 | 0.182 LSB | 0.180 LSB | 0.003 LSB | 0 | 0.136 LSB | 0.180 LSB |
| ss 2 | 0.188 LSB | 0.188 LSB | 0.004 LSB | 4 | 0.187 LSB | 0.229 LSB |
| ff 1 | 0.167 LSB | 0.166 LSB | 0.006 LSB | 1 | 0.119 LSB | 0.155 LSB |
| ff 2 | 0.123 LSB | 0.122 LSB | 0.006 LSB | 1 | 0.162 LSB | 0.194 LSB |

The transistor INL at trim code 8 is read from the unit sweep at the 16 MSB levels only, against
the line through codes 0 and 240, so it leaves out the binary codes; the model's figure covers
every code. On tt sample 2 the two moved codes raise the INL from 0.21 to 0.28 LSB, the effect
described below. The model's agreement on samples whose searches move several codes is in the
README (`make inl-samples`).

![INL of one sample](inl.png)

Over 500 model seeds at each corner, with the spreads measured on copies of the blocks (two runs at
each corner, yield bench):

| corner | DNL within 0.5 LSB | largest DNL | INL, 99th percentile, calibrated | INL, 99th percentile, trims at code 8 | largest MSB residue |
|---|---|---|---|---|---|
| tt | 100 % | 0.338 LSB | 0.432 to 0.460 LSB | 0.298 to 0.316 LSB | 0.279 LSB |
| ss | 100 % | 0.371 LSB | 0.444 to 0.522 LSB | 0.316 to 0.345 LSB | 0.293 LSB |
| ff | 100 % | 0.317 LSB | 0.395 to 0.445 LSB | 0.279 to 0.283 LSB | 0.267 LSB |

The copies give each MSB a spread of 0.043 to 0.056 LSB (1 sigma) before calibration, a quarter of
a trim step, and the binary section 0.039 to 0.046 LSB over its 15 LSB. At that spread the search
mostly keeps code 8, and where the comparator's offset tips it by a step the residue adds to the
INL, so the model's 99th percentile is higher calibrated than at code 8. With the spreads of ss
sample 1, 6 of the 500 seeds exceed 0.5 LSB of INL after calibration (0.65 LSB at most), and with
those of tt sample 2, 4 of 500. This is recorded in doc/failures.md. The INL rows are met on every
transistor sample.

![Model seeds](seeds.png)

## Calibration

| figure | tt | ss | ff | view |
|---|---|---|---|---|
| comparator offset, 1 sigma, referred to the current into one load | 0.111 to 0.125 LSB (3.5 to 4.0 uA) | 0.111 to 0.125 LSB (3.5 to 4.0 uA) | 0.111 to 0.125 LSB (3.5 to 4.0 uA) | ten sol_cmp copies under mismatch, extracted |
| the same, as input voltage | 6.8 to 7.8 mV | 7.5 to 8.6 mV | 6.0 to 6.8 mV | same |
| comparator offset, 1 sigma, over 30 samples | 0.102 LSB | 0.100 LSB | 0.106 LSB | `make comparator-offset`, extracted, circuits of 32278f8 |
| comparator noise, rms, referred to current | 0.0052 LSB (0.17 uA) | 0.0042 to 0.0043 LSB (0.13 to 0.14 uA) | 0.0065 LSB (0.20 to 0.21 uA) | .noise estimate, extracted |
| comparator decision, 1 uA either way, worst | 3.9 ns | 9.0 ns | 2.9 ns | cmp_decide, extracted (ss_rlow 4.6 ns, ss_hot_rhigh 9.5 ns) |
| trim sources T0 to T3 | 0.252, 0.500, 0.996, 1.997 LSB | 0.246, 0.494, 0.990, 1.991 LSB | 0.257, 0.505, 1.000, 2.000 LSB | block copies, sample 1 |
| reference offset that centres the residue | 0.0628 LSB | 0.0627 LSB | 0.0626 LSB | model |
| reference offset, drawn, on the block copies | 0.084 to 0.096 LSB | 0.111 to 0.123 LSB | 0.060 to 0.071 LSB | block copies |
| calibration time, EN to CAL_DONE, slowest case | 36.7 us | | | RTL with the model |

The comparator's noise is an estimate from .noise with the latch in reset: it counts the loads'
thermal noise across CALA and CALB over the input nodes' own bandwidth, not the latch's noise
during regeneration, because ngspice has no periodic noise analysis.

The model confirms the reference offset of the design review (R12): with the rounded average the
mean residue runs from -0.125 LSB at zero comparator offset to 0 at half a trim step, and over
three sigma of the measured offset spread 0.0625 LSB leaves a largest common residue of 0.062 LSB.
The reference unit is drawn 0.08 LSB large, the nearest finger width on the 5 nm grid. In the
whole DAC the unit sweep of inl reads the reference 0.018 to 0.183 LSB above 16 binary LSBs on the
six samples of the run.

## Output

The full-scale current moves by at most 0.022 % (ff) for an output from 1.2 to 4.6 V against its
value at 2.5 V, whole array with the stage extracted. A full-scale step into the laser model
settles to 0.5 LSB within 55 ns (ff) of the clock edge that applies the code.

![Compliance at code 255](compliance.png)

![Full-scale steps](settle.png)

The largest voltage between any two terminals of a stacked device is 1.80 V over supply ramps
(M3 at ss, VHH rising in 1 us with VDD up at full scale), code steps, output sweeps and power-down
at VHH of 5.25 V, and 1.90 V over every device of the tracking network, against 1.98 V. The plot shows each stacked device's largest pair as OUT is
swept at full scale at the fast corner.

![Terminal pairs against OUT](stack.png)

## Supply

| figure | tt | ss | ff | view |
|---|---|---|---|---|
| 50 mV of VDD ripple, mid-code current, 1 MHz / 10 MHz | 0.016 / 0.030 % | 0.037 / 0.071 % | 0.014 / 0.027 % | transient, schematic, stage, comparator and clamp extracted |
| VDD coupling from AC, mid code, 50 mV, 1 MHz / 10 MHz | 0.010 / 0.022 % | 0.020 / 0.044 % | 0.009 / 0.021 % | AC, schematic, stage, comparator and clamp extracted (model's supply coupling, supply_coupling_model) |
| 100 mV of VHH ripple, mid code, 1 MHz / 10 MHz (stretch) | 0.025 / 0.281 % | 0.027 / 0.305 % | 0.024 / 0.258 % | transient, schematic, stage with its pad protection, comparator and clamp extracted |
| output noise current at 1 MHz, mid code | 0.86 nA/rtHz | 0.86 nA/rtHz | 0.86 nA/rtHz | .noise, schematic, stage, comparator and clamp extracted |
| VDD current less the dumped share of the full-scale current, hold state, every trim at code 8 | 0.312 mA | | | transient, schematic, stage, comparator and clamp extracted |

The AC coupling leaves out the drivers' switching and reads lower than the transient ripple rows,
which are the ones the specification holds.

## ESD protection

Neither 5 V pin relies on a stacked 1.8 V device breaking down, which the kit does not model and
which stacked NMOS survive poorly (Study on ESD Protection Design with Stacked Low-Voltage Devices
for High-Voltage Applications, Section III). Each has a path of its own.

| pin pair | discharge | path | simulated |
|---|---|---|---|
| VHH to VSS | VHH positive | sol_clamp | yes (clamp_hbm) |
| OUT to VSS | OUT positive | diode from OUT to VHH (pd2nw, 2000 um2, in the stage's deep n-well), then sol_clamp | yes (pad_hbm_pos) |
| OUT to VSS | OUT negative | diode from VSS to OUT (pw2nd, 2000 um2, outside the deep n-well, p-tap ring at VSS), with the SCR beside it | yes, the diodes only (pad_hbm_neg) |
| VHH to VSS | VSS positive | the deep n-wells of the stage and the clamp to the substrate | no |
| OUT to VHH | either | the OUT-to-VHH diode, or the clamp and the VSS-to-OUT diode in series | no |
| VDD, IREF and logic pins | either | the chip's pad ring | no |

sol_clamp is three nfet_01v8 of 3000 um in series, each in its own p-well over one deep n-well at
VHH, like the output stage. Each device has its own tier, powered only between its source and
drain, so nothing in the clamp sees more than a third of VHH. A 2.3 MOhm ladder and a tier
capacitor hold each tier at a third of VHH, in steady state and on a ramp. In each tier a 0.1 us
slew detector (100 kOhm, 1 pF) fires an NMOS that starts a 2.6 us hold timer (1.3 MOhm, 2 pF),
and the timer's PMOS ties the device's gate to its drain. A 1 us ramp gives the detector only
0.2 V, below the NMOS threshold. A 20 kOhm resistor from each gate to its source makes the tiers
let go together.

The embedded SCR of On-Chip ESD Protection Design for Output Driver Applications (Section 3.3),
anode at VSS and cathode at OUT, is drawn beside the VSS-to-OUT diode with an n-well of its own.
Its junctions are drawn under the kit's diode marker and extract as the kit's diodes. The kit
models no SCR regeneration, so the discharge runs through the diodes in every simulation, and the
SCR's extra current is margin that we do not count. In operation its anode always sits below its
cathode, so it cannot latch.

Human-body model: 100 pF charged to 2 kV, 1.5 kOhm, VSS grounded, every other pin open, from an
unpowered part (CI run of a9afa8d, signoff/sol_clamp.toml and signoff/sol_stage.toml). The discharge into VHH runs with 1.5 uH and 5 uH of tester inductance (2.0 and
6.0 ns rises, 1.30 and 1.25 A peak), and those into OUT with 1.5 uH, the fast end of the model's
2 to 10 ns. Figures from the extracted clamp and the extracted stage with the extracted clamp:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| discharge into VHH: highest VHH from 1 ns to the end (clamp_hbm) | 4.98 V | 5.11 V | 4.90 V | 5.9 V |
| discharge into VHH: highest VHH before 1 ns | 6.33 V | 7.03 V | 5.87 V | none |
| discharge into VHH: largest pair of a clamp device | 2.17 V | 2.40 V | 2.01 V | none |
| discharge into VHH: clamp lets go after | 1.77 us | 1.74 us | 1.45 us | |
| positive into OUT: largest stacked-device pair (pad_hbm_pos) | 1.67 V | 1.83 V | 1.58 V | 1.98 V |
| positive into OUT: highest OUT / VHH | 7.14 / 6.14 V | 7.75 / 6.69 V | 6.84 / 5.97 V | |
| negative into OUT: largest stacked-device pair (pad_hbm_neg) | 0.28 V | 0.29 V | 0.26 V | 1.98 V |
| negative into OUT: lowest OUT | -0.88 V | -0.92 V | -0.83 V | |

The clamp's largest pairs come in the first 0.2 ns of the 2 ns rise, before it conducts, with
XM3's drain and source across them. No limit holds a pair in that window, because no cited source
gives nfet_01v8 a transient rating, and the locked clamp_hbm starts at the first nanosecond. With
OUT positive, the stage's keeper MKEEP (SUM to VSS) reads 3.2 to 3.6 V because SUM is left open
in that deck. In the chip SUM carries the array's junctions, which were not simulated with it.

In operation the clamp and the pad's protection do nothing measurable. Every whole-DAC row is run
with both in place.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| clamp standby current at VHH 5.25 V | 0.73 uA | 0.68 uA | 0.83 uA | 1 uA | clamp_standby |
| clamp's peak current on a 1, 10 or 100 us ramp to 5.25 V | 19 uA | 20 uA | 19 uA | 1 mA | clamp_ramp |
| clamp back under twice its standby after a 10 ns edge | 5.4 us | 4.7 us | 6.8 us | 10 us | clamp_release |
| largest pair of a clamp device, ramps and steady state | 1.80 V | 1.79 V | 1.85 V | 1.98 V | clamp_stress |
| largest pair of a trigger device | 1.80 V | 1.79 V | 1.85 V | 1.98 V | clamp_stress_trigger |

A fast edge on a live rail (10 ns to 5.25 V through 0.1 Ohm) fires the clamp, which then draws
about 1.3 A from the supply until it lets go. The pad diodes leak 1.5 nA at 85 C with OUT at
4.6 V (block deck pad_leak, schematic, ff), against OUT's 1 uA budget. The laser holds OUT at or
below VHH, so the OUT-to-VHH diode stays reverse-biased. With OUT held up from outside while VHH
falls, it conducts 1 uA once VHH is 0.54 V below OUT (block deck pad_vhh_fall, schematic, tt).

## Layout

The stacked stage with the pad's diodes and SCR (layout/sol_stage.tcl), the calibration
comparator (layout/sol_cmp.tcl) and the VHH clamp (layout/sol_clamp.tcl) are drawn in Magic, each
DRC clean and LVS matched, and every whole-DAC bench simulates their extracted netlists
(capacitance only). The stage and the clamp are simulated from Magic's netlists with parallel
fingers folded into one instance each and the pad diodes' near-zero series resistance removed
(scripts/sim_netlist.py). Folding alone changes no printed figure of codes. The stage takes 68,919 um2 and
the clamp 60,070 um2. The other leaves are schematics with estimated junction areas.
sol_ctrl is placed and routed by the stock OpenROAD flow with no routing or DRC violation, 9.38 ns
of setup slack and 0.119 ns of hold slack over its slow and fast corners with a 5 % derate.

![sol_stage layout](sol_stage_layout.png)

![sol_cmp layout](sol_cmp_layout.png)

![sol_clamp layout](sol_clamp_layout.png)

## Application notes

### IREF feed
IREF must be sunk into the pin from a PMOS mirror on VDD. The pin sits 0.53 V below VDD at ss,
0.74 V at tt and 0.95 V at ff (bias_loop, iref_v), so a mirror with 0.3 V or more across it stays
saturated down to 1.71 V. The full scale is 256 times IREF, so the chip's reference sets the
absolute accuracy, and its supply rejection is the chip's. The ripple rows feed IREF from a mirror
on a quiet supply, so ripple_vdd (0.071 % of full scale at ss and 10 MHz) holds for a reference
that does not follow VDD's ripple. A source on the rippling VDD adds its share to that figure:
50 mV across an output resistance R moves IREF by 50 mV / R, and the mid-code current by 128 times
that, (50 mV / R) / (2 IREF) of full scale. To keep the sum within the 0.1 % of full scale that the
specification allows with the two shares in phase, the worst case, the source's share must stay
within 0.029 %, so it needs 2.8 MOhm of output resistance or more across the pin's range. A source
of 0.8 MOhm on the rippling VDD takes the whole 0.1 % by itself and fails the ripple figure.

### Power sequencing
VDD and VHH may come up and go down in either order. stress_ramp shows the stack within 1.98 V
(1.80 V at worst, ss) for these cases, each at VHH of 5.25 V:

| case | code | ramps |
|---|---|---|
| VHH rising from 0 V with VDD at 0 V | 0 | 1, 10 and 100 us |
| VHH rising from 0 V with VDD up | 0 and 255 | 1 and 10 us |
| VDD rising in 1 us after VHH | 255 | |
| VHH falling to 0 V in 1 us with VDD on | 255 | |

On the same ramps the VHH clamp's devices stay within 1.85 V, the VHH pin draws at most 33 uA
beyond the laser's current, so the clamp never fires, and OUT never falls more than 10 uV below VSS
(stress_ramp_clamp, stress_ramp_vhh_pin and stress_ramp_out_low, CI run of a9afa8d). stress_off
shows the same with the DAC disabled or VDD at 0 V while OUT is held at VHH. VHH must rise in 1 us
or slower. A 100 ns edge with VDD up fires the clamp and overstresses the stage, at full scale and
at code 0; no bench of the project runs that case. On the clamp alone a 10 ns edge fires it, and it
then draws about 1.3 A until it lets go (ESD protection). EN low powers every source down and holds
the comparator in reset. After EN rises with a code already set, the full-scale current settles
within a quarter LSB in 0.49 to 0.58 us (block deck sol_bias_startup, run on commit 5eb1eb4).

### Calibration and trim load
A calibration starts on the first clock with EN high after reset and again on every rise of EN,
unless TRIM_LOAD is high at that moment. It takes 364 clock cycles from the synchronised enable
(36.4 us at 10 MHz, 36.7 us from the EN pin in the slowest case of the logic bench). CODE is
still registered during calibration, but every source stays off the output until CAL_DONE rises.
The held codes appear on TRIM_OUT, where the chip can read them into its non-volatile store after
a calibration at test. With TRIM_LOAD high when EN rises, TRIM_IN is taken instead, CAL_DONE
rises one cycle later and the comparator is never clocked.

### Known limits
- The stretch row ripple_vhh is not met; see Results.
- The comparator's offset (0.10 to 0.13 LSB, 1 sigma) is above the 0.08 LSB that the plan
  budgeted. The swap cancels it, and the search range still covers three sigma.

## What was run

Every figure above comes from the clean-clone CI run of ce5f462 unless it names another run. The
plots are made by scripts/datasheet_plots.py (`make datasheet`) from the folders of that run.
`make crossings` and `make inl-samples` were run on fe9d177, the circuits of ce5f462, and their
tables are in the README. `make comparator-offset` was run on the circuits of 32278f8, before the
VHH clamp, the pad's protection and the change to the trim sources, and was not run again. The
development deck sol_msb_trim_tr (`make blocks`) shows the trim sources settled by the time the
comparator is clocked, at tt and, in copies with its corner lines changed, at ss and ff. No extracted
view exists of any leaf but the stage, the comparator and the clamp. The SCR's regeneration and
the discharges from VSS to VHH and between OUT and VHH were not simulated, and the clamp's device
pairs in the first nanosecond of a discharge into VHH are printed but not judged.
