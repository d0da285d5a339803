# Design failures

Each note gives the symptom, the cause, the fix and the run that showed it. Block decks are in
benches/blocks/ and run at the corner named. Whole-DAC runs are the signoff benches.

## Switch driver broke before make
- Symptom: the SA-fall overlap was -54 ps and the MSB's cascode drain (Y) fell to 0.10 V.
- Cause: the G_CALA fall path was faster than the G_OUT rise path, with speed set by sizing alone.
- Fix: each output's pull-down sits in series with NMOS gated by the other three outputs, so a gate can fall only after another has risen. The overlap is now 0.87 to 0.91 ns at tt and 0.68 ns or more at ff.
- Run: sol_drv_tr, tt.

## Unit cascode in triode after a code step
- Symptom: the full-scale current was 5% low (242 against 255 LSB) right after a 0 to 255 step.
- Cause: the cascode was 8 um wide for each LSB with only 0.09 V across it, so a droop of VSW pulled the source's drain down.
- Fix: 16 um for each LSB, with the cascode drain at 0.41 to 0.43 V. The drop is now under 1%.
- Run: sol_array_step, tt.

## VBN followed VSW
- Symptom: the DC full scale read 256.7 LSB against 255.1 LSB expected.
- Cause: a replica switch in the mirror's input branch had its gate on VSW and carried VSW droop into VBN.
- Fix: the replica switch was taken out of the input branch, and the VSW generator runs at 2 LSB with 21.6 pF.
- Run: sol_array_step, tt.

## VBN left floating
- Symptom: VBN sat at 0 V in the first bias netlist.
- Cause: IREF and VBN are separate pins of sol_bias and were never joined.
- Fix: an NMOS pass device gated by EN joins them, so power-down also opens the mirror's input.
- Run: sol_array_units, tt.

## Follower feeding G3 could not carry the divider
- Symptom: with an NMOS follower from VHH and a series resistor feeding G3, G3 settled about 0.9 V below its target at OUT = VHH.
- Cause: the G3 to G1 divider draws about 0.2 uA, and that current drops about 0.9 V across a resistor of a few MOhm, which the follower cannot make up.
- Fix: G3 is fed from VHH through 4 MOhm alone, and the divider sets the VHH - 0.8 V level. No MOS sits between VHH and G3.
- Run: sol_stage_dc, tt.

## Stage currents lost to the junction model
- Symptom: the full-scale current drifted 2.2% over OUT 1.2 to 4.6 V, and the three stacked devices carried currents about 170 uA apart. KCL over the supply currents missed by 0.42 mA.
- Cause: the kit's p-well to deep n-well card has rs = 900e-12, about 1e-12 Ohm at areas in um2. ngspice 45 adds an internal node with a conductance near 1e12 S, and rounding at an anode near 4 V loses current in steps of 2^-14 A. It depends on the exact area (901 um2 was clean, 968 um2 was not).
- Fix: every deck that held the schematic stage set rs = 0 on its junction models with altermod before the first analysis. KCL then closed to the nanoampere.
- Run: sol_stage_dc, tt.
- Since the stage is drawn, the workaround is no longer needed. Magic extracts no p-well to deep n-well or deep n-well to substrate device, only their area capacitance, so the extracted netlist has no junction card with that rs, and every altermod rs line was taken out of the signoff decks. stage_compliance on the extracted stage gives 0.0098 to 0.0156 % (`signoff run signoff/sol_stage.toml`), and compliance on the whole DAC 0.0109 % at tt.

## Reference left on after calibration
- Symptom: the reference's driver had D tied low, so outside calibration the 16 LSB reference sat on its dump switch and drew 0.5 mA from VDD, more than the 0.4 mA that VDD may draw.
- Cause: tying D low selects G_DUMP whenever neither SA nor SB is high.
- Fix: D is tied high. The driver's G_OUT goes nowhere on the reference, so every switch of the reference opens and its current stops.
- Run: found in the sol_array netlist before any whole-DAC run. The idd bench at tt then gave 0.235 mA.

## Wide ports in the d_cosim library
- Symptom: the vlnggen build stopped at `VL_DATA(W,din,72,0,3)`.
- Cause: the glue code of vlnggen handles ports of 32 bits or less, and ports of 33 to 64 bits shift an int past its width.
- Fix: sol_cosim carries din and dout as words of 24 to 29 bits, joined back into din[72:0] and dout[113:0] inside. The d_cosim node lists still run from din[72] and dout[113] down to bit 0.
- Run: make cosim.

## vlnggen library name and exit status
- Symptom: no sol_cosim.so after a build that reported success.
- Cause: vlnggen takes the library name from a .v source only and writes a file named ".so" for .sv sources, and ngspice exits 0 when the build fails.
- Fix: rtl.mk checks that the library exists and then renames it.
- Run: make cosim.

## Reset missed in a two-state simulator
- Symptom: under Verilator the trims were not 8 during reset, while Icarus was right.
- Cause: a two-state simulator starts every signal at 0, so RST_N held low from time 0 has no falling edge and the asynchronous reset never fires.
- Fix: the testbench and every whole-DAC deck start RST_N high and pull it low after 1 ns.
- Run: make test, and a d_cosim deck at tt.

## Checks raced the monitor in the RTL testbench
- Symptom: Verilator reported that done rose 0 times.
- Cause: the checks and the monitor ran on the same falling edge, and Verilator ran the checks first.
- Fix: the checks wait 1 ns after that edge.
- Run: make test.

## Slow VBN after a full-scale step
- Symptom: the rising 0 to 255 step jumped to within 1.8 LSB in 5 ns and then crept up with a time constant near 100 ns, reaching the 0.5 LSB band only after 188 ns at tt.
- Cause: VBN came from the 1 LSB mirror diode (about 3.3 kOhm) driving about 20 pF of unit gates, so the 1.6 mV kick from the switching units recovered with a time constant near 70 ns.
- Fix: an lvt source follower at 2 LSB with a 2 LSB diode load drives VBN inside the reference loop (phase margin 61 to 62 degrees at the three corners, sol_bias_tt, sol_bias_ss and sol_bias_ff).
- Run: settle at tt gave 54.1 ns after the fix.

## Full scale moved by the VBN follower
- Symptom: with the first follower the full-scale current fell by 1.2 LSB (7.935 mA against 7.973 mA).
- Cause: the follower raised the reference branch's cascode drain from 0.77 V to 1.49 V, far from the units' cascode drain (0.41 V).
- Fix: a switch replica with its gate on VSW between the reference cascode and IREF, so the reference branch sees the units' drain voltage.
- Run: settle at tt (full scale 7.974 mA) and codes at tt (0.0076 LSB).

## VHH ramp with VDD at 0 V overstresses M1
- Symptom: with VDD at 0 V and the output held at VHH, a VHH ramp from 0 V to 5.25 V in 0.5 us put 2.22 V across M1's drain and source.
- Cause: the ramp pumps N1 up through the p-well to deep n-well junction of M2, while M2 is off and M1 drains N1 only at the keeper's 2 uA, and G1 recovers its floor through 200 kOhm and 1.9 pF.
- Fix: the gate ladder became a compensated divider for an edge on VHH with the output at VHH (commit e21bacf). CG1T (24 x 24 um MIM) from G1 to VHH gives G1 its DC share of the edge, and CG2A grew from 22 to 28 um, so each gate follows its own share and N1 no longer runs ahead of SUM. The ramps of 1, 10 and 100 us with VDD at 0 V became cases of stress_ramp, which reads 1.73 V on the stack and 1.89 V on the network at ff (clean-clone CI of a75c5f3, extracted stage).
- Run: stress_off at tt with the ramp, before it was taken out; stress_ramp at tt, ss and ff since.

## inl runs killed for memory
- Symptom: in a whole signoff run, four of six inl runs stopped with ngspice killed (exit -9).
- Cause: the 256-code sweep had been split into four ngspice processes running at once for each sample, and with six samples at once beside the other benches, about 24 processes of 1.5 to 1.8 GB each outgrew the 24 GB of the machine.
- Fix: each inl sample runs its sweep in one ngspice process again. A sample then takes up to 22 minutes in a whole run on 8 cores (the CI run of commit 057a9b0).
- Run: .ci/run on a clean clone (commit f6b4457).

## Ripple run without ripple after a reset
- Symptom: the second transient of the ripple deck, after `alterparam` and `reset`, stopped at 0.24 ns with "timestep too small" at a d_cosim output bridge.
- Cause: a reset reloads the circuit but does not restart the d_cosim logic.
- Fix: benches/ripple_run.py runs the deck twice in two ngspice processes, with and without the ripple.
- Run: ripple_vdd at tt, both frequencies.

## Two sources on one node in the inl unit sweep
- Symptom: the first operating point of the inl unit sweep failed after gmin and source stepping.
- Cause: the deck kept the default code source beside the sweep's own code source, so two voltage sources drove node code.
- Fix: dc_sources leaves the code, selection and trim sources out when the caller drives them.
- Run: inl at tt, samples 1 and 2.

## Well junctions missing from the drawn stage
- Symptom: the first LVS of the drawn sol_stage found 0 pw2dn and 0 ps2dn diodes in the layout against 4 and 1 in the schematic, and left N1, N2 and sum_replica unmatched.
- Cause: Magic's sky130A extraction has no device for a p-well over deep n-well or for the deep n-well over the substrate. It extracts only their area capacitance (SUM to VHH 41 fF, VHH to VSS 198 fF).
- Fix: the five junction diodes carry lvs_ignore=open, and `make netlists` writes spice/lvs/sol_stage.spice without them for LVS. Their area and perimeter are now the drawn ones (308 um2 for each stacked p-well, 19.3 um2 for MREP, 1461 um2 of deep n-well) so the schematic and the extracted stage carry similar junctions.
- Run: `signoff extract signoff/sol_stage.toml sol_stage`.

## Divider links shorted on one track
- Symptom: LVS read RUPPER and RLOWER as 2995.6 um long against 7500 um.
- Cause: the four links between RUPPER's snakes shared one track, drawn as one wire, so three snakes were bypassed. RLOWER had the same fault.
- Fix: each link is its own net (rup1 to rup4, rlo1 to rlo4). Links still share a track, drawn as separate pieces.
- Run: `signoff extract signoff/sol_stage.toml sol_stage`.

## Short snakes extract short
- Symptom: RBOT and RFLOOR extracted 4.03 um short of 130 and 200 um, 2 to 3% and outside LVS's 1%.
- Cause: a two-segment res_high_po snake from the kit's generator extracts about 4 um less than its segments add up to. Longer snakes lose under 0.3%.
- Fix: both are drawn with segments 2.015 um longer.
- Run: `signoff extract signoff/sol_stage.toml sol_stage`.

## rpm notches between divider snakes
- Symptom: 22 rpm.1a and 22 rpm.2 errors in KLayout's deck along the ends of the divider array.
- Cause: neighbouring snakes 0.48 um apart leave a 0.22 um notch in the resistor implant where their bends do not line up.
- Fix: 2.0 um of space between snakes. Every snake of RUPPER and RLOWER keeps the same neighbours, with a dummy at each end.
- Run: `signoff run signoff/sol_stage.toml`.

## Ripple benches ran without the logic
- Symptom: with the logic loaded, ripple_vdd read 0.216 % of full scale at tt and 10 MHz, against 0.00017 % before. In the earlier runs the laser current of both the quiet and the rippled run stayed at 1.87 uA from the first time point.
- Cause: benches/ripple_run.py resolved $ROOT in the ripple deck but not in the files it includes, so the d_cosim model line of soltrack.spice named "$ROOT/build/cosim/sol_cosim.so". ngspice printed "d_cosim failed to load simulation binary" and still exited 0. The logic never left reset, the DAC stayed at code 0, and both runs compared an idle DAC. Every ripple figure before this fix (the README of the CI run of 057a9b0 among them) is void.
- Fix: ripple_run.py inlines the project's includes with $ROOT resolved, fails on an error or load message in the ngspice log, and fails when the quiet run's laser current at the start of the ripple is not within 10 % of 4 mA.
- Run: `signoff sim signoff/soltrack.toml ripple_vdd --corner tt --at f_ripple=1e7`, before and after the fix.

## Whole-DAC DC points fall back to gmin stepping
- Symptom: stress_sweep took 10.2 minutes at tt, and one DC sweep of 51 output points at code 255 took 16,545 Newton iterations, each point ending in dynamic gmin stepping. inl took 12 to 22 minutes a sample. A DC sweep of a source that is connected to nothing behaved the same, so six identical points cost six full operating points.
- Cause: signoff's start-up file sets ngbehavior=hsa, and in that HSPICE compatibility mode ngspice solves every point of a purely analog DC sweep from scratch. A deck of sol_bias alone takes about 250 iterations a point this way. Raising itl2, changing the tolerances or the pivoting and adding rshunt changed nothing.
- Fix: the DC decks of inl and cal_tr carry one idle adc_bridge tied to VDD. With an event-driven instance present ngspice starts each point from the one before, and this bridge never changes state. inl at tt went from 14.6 to 3.2 minutes a sample with the same INL (0.230636 LSB). stress_sweep and compliance ramp OUT slowly in a transient instead (10 ms, at most 50 us a step): stress_sweep at tt takes 50 s and gives 1.5505 V against 1.555 V from the DC sweep, compliance takes 24 s and gives 0.01086 % against 0.0108 %.
- Left after this fix: even warm-started, 20 to 148 of the 256 inl points fell back to about 400 iterations of gmin stepping, so an ss sample took 5 to 14 minutes; the cause is in the note "Warm-started inl points fall back at the calibration switch gates" below. (rshunt changed nothing here only because every point then started from scratch.)
- Run: `signoff sim signoff/soltrack.toml stress_sweep --corner tt` and `compliance --corner tt` before and after, decks copied from those runs, and `make inl-samples`.

## VDD ripple through the VBN follower's drain
- Symptom: once the ripple benches ran with the logic, 50 mV of VDD ripple at 10 MHz moved the mid-code current by 0.22 % of full scale at tt with the lvt follower and by 0.44 % with the native follower, against 0.1 %. VBN carried 0.38 and 0.83 mV of ripple, and the array's transconductance at mid code turns that into 16 and 35 uA.
- Cause: the follower that drives VBN had its drain on VDD, and at 10 MHz the VBN loop has no gain left to reject what the drain couples through the follower's finite gm ro. A larger capacitor on IREF (4 and 8 times) did not help.
- Fix: a native cascode (W=80 L=0.9) between the power-down switch and the follower's drain, its gate on VDD through about 200 kOhm and 3.6 pF. VBN ripple falls to 0.12 mV and the deviation to 0.055 % at tt and 0.045 % at ff. At ss it was 0.136 %. This note first put that on G1's replica feed, which runs out of headroom at 1.71 V and passes 8.8 mV of ripple to G1 and SUM; the note "VDD ripple at ss through the PMOS mirror gate PB" below shows that this path is not what moves the output, and mends the one that does.
- Run: `signoff sim signoff/soltrack.toml ripple_vdd --corner tt` and `--corner ss,ff`, and decks copied from those runs with the bias nodes saved.

## IREF pin too close to VDD
- Symptom: the IREF pin sat at 1.39 to 1.58 V (ff to ss), which left a PMOS reference mirror 0.13 V at ss. With IREF fed from such a mirror the full scale fell to 7.18 mA at ss.
- Cause: the lvt VBN follower stacked its gate-source voltage on top of VBN.
- Fix: a native follower (nfet_05v0_nvt, W=80 L=0.9) whose drain a PMOS switch opens in power-down, because a native device conducts at zero gate-source voltage.
- Run: bias_loop gives iref_v 1.173 V at ss (0.537 V below VDD), 1.058 V at tt and 0.930 V at ff (schematic bias, extracted stage). The 7.18 mA came from the block deck sol_bias_startup at ss with the earlier cell.

## Output overshoot at enable
- Symptom: with code 255 already set, the laser current peaked at 17.9 mA (tt), 13.9 mA (ss) and 21.3 mA (ff) about 0.25 us after EN rose, against 7.92 mA at rest. IREF reached VDD and VBN reached 1.04 to 1.15 V against 0.73 to 0.80 V at rest. The ripple benches showed the same at code 128 (8 to 11.5 mA near 0.65 us).
- Cause: the reference branch closes its loop through M2 and M21, whose gates VCN and VSW start at 0 V from the power-down clamps and are biased from VBN through PB. Until they rise nothing sinks the reference current, so IREF charges to VDD and the follower drives VBN high. The units conduct as soon as VCN and VSW come up, and VBN comes down only as fast as M5 discharges the array's gates.
- Fix: a start-up path (M24, W=1 L=0.15) from IREF into M1's drain closes the VBN loop before VCN and VSW are up. Its gate START is held at VDD by M28 while VSW is low, and a half-size copy of the VSW replica (M26, M27) against a 0.25 LSB pull-up from PB (M25) pulls START low once VSW reaches its level. While START is high, M29 and M30 add 3 LSB into PB, so VCN and VSW charge four times faster. The peak is now 7.916 mA (tt), 7.934 mA (ss) and 7.912 mA (ff), and the output settles within a quarter LSB 0.46, 0.53 and 0.43 us after EN. The pull-up adds about 8 uA to the idle VDD current.
- Attempts: a PMOS from IREF to X1 with its gate on VSW carried under 5 uA, because its n-well sits on VDD. An inverter on VSW driving M24 tripped near 0.8 V at ss, before M21 could carry the reference current, and the hand-over peaked at 8.9 mA. With START preset from EN, START coupled up to 2.09 V through M24 as IREF rose. A short-channel holder leaked 12 uA at ff 85 C, so M28 is W=0.42 L=1.
- Run: block deck sol_bias_startup at ss and copies at tt and ff (schematic), before and after; bias_loop at tt, ss and ff; ripple_vdd at tt and 10 MHz; settle, codes and idd at tt.

## Comparator without a decision at slow process, cold, low resistors
- Symptom: at ss, -20 C and 1.71 V with the resistors at their low corner (crossing slow_passives_low), the comparator deck read DEC high for 1 uA either way. It works at the three sign-off corners and the other crossings.
- Cause: 500 uA in the 1.6 kOhm load puts CALA at 0.904 V. The input PMOS pair, its tail at VDD during the decide phase, gets 0.81 V of source-gate voltage and charges PA and PB by only 0.15 V in 50 ns, so the latch never regenerates. Calibration cannot run at this crossing.
- Fix: an NMOS input pair, which sees CALA itself as its gate drive. An lvt input pair had been tried first and inverted its decision at ff, 85 C, 1.71 V. The pair is nfet_01v8_lvt (W=32 L=0.5, two fingers) on a clocked 2/0.5 tail, which limits its current so that it works from 0.57 V to 1.04 V at CALA (commit f536e85). The comparator's own configuration now holds cmp_decide at tt, ss, ff, ss with low resistors and ss at 85 C with high resistors.
- Run: `make crossings`, then the comparator deck at that crossing with the pair's nodes saved; after the fix, cmp_decide through `signoff run signoff/sol_cmp.toml` (2.9 to 9.5 ns, extracted, commit b5200a3) and `make crossings` on the circuits of 32278f8.

## Comparator decision held by the set-reset latch
- Symptom: with the new input pair, DEC kept its last value for 1 uA either way at ss, while 20 uA decided in 1.6 ns.
- Cause: the NAND set-reset latch loaded OA and OB differently depending on its state, and at 1 uA that imbalance outweighs the input.
- Fix: inverters IA and IB buffer OA and OB ahead of a NOR set-reset latch, so the latch nodes see equal loads in either state.
- Run: cmp_decide at ss on the schematic, before commit f536e85.

## Extracted comparator decided one way only
- Symptom: the first extracted comparator read 100 ns (no right decision) at all five corners of cmp_decide, while the schematic decided in 0.9 to 2.9 ns.
- Cause: the wiring loaded the two latch sides unequally. OA carried about 1 fF more than OB, and the clock line coupled 0.37 fF to OA against 1.22 fF to OB. At ff, 0.2 fF on one latch node moves the threshold by more than 1 uA.
- Fix: a latch mirrored about its tail with shields and tracks of equal span, which still failed at ff and ss with low resistors; then a wider input pair on a tail that limits its current; then the lengths of the latch tracks trimmed from the extracted offset (`balance` in layout/sol_cmp.tcl, commit b5200a3). The extracted comparator now decides in 2.9 to 9.5 ns, three to four times the schematic's time because of the wiring's capacitance.
- Run: repeated `signoff run signoff/sol_cmp.toml` while drawing, the last at b5200a3 (SIGNOFF PASS).

## Load contacts too close in the comparator layout
- Symptom: Magic's DRC reported ct.2 (contact spacing) on the load resistors' heads.
- Cause: the script's via stack added local interconnect contacts on top of the resistor generator's own.
- Fix: the stack starts at metal 1.
- Run: `signoff run signoff/sol_cmp.toml` (drc) while drawing.

## Comparator offset above its budget
- Symptom: the comparator's offset over 30 mismatch samples a corner is 0.096 to 0.107 LSB (1 sigma) against the plan's 5 mV (0.08 LSB), with a range of -0.21 to +0.26 LSB over all 90. The extracted comparator with the lvt NMOS pair reads 0.100 to 0.106 LSB, with a range of -0.22 to +0.19 LSB (`make comparator-offset` on the circuits of 32278f8).
- Cause: not analysed yet. The search range at 3 sigma is still inside -2 to +1.75 LSB, so calibration works.
- Fix: none yet. The reference offset below is sized from the measured spread, and the spread of the new comparator gives the same reference offset (0.0626 LSB, so the drawn 2.010 um fingers stand). Larger latch devices would lower it.
- Run: benches/offset/comparator_offset.sp through benches/offset/offset.toml (`make comparator-offset`), 30 samples at tt, ss and ff.

## Reference offset rounded to the grid
- Symptom: the offset that minimises the largest common residue is 0.0625 LSB, but the reference fingers can only be 2.005 or 2.010 um on the 5 nm grid.
- Cause: 0.0625 LSB falls between the two widths (+0.04 and +0.08 LSB).
- Fix: 2.010 um fingers, a largest common residue of 0.080 LSB against 0.0625 at the ideal width and 0.125 without the offset. reference_lsb rose by 0.085 at tt and 0.090 at ss on the same sample, and inl_lsb fell from 0.2306 to 0.1591 (tt) and from 0.2445 to 0.1480 (ss).
- Run: scripts/reference_offset.py on the comparator offset runs, then inl at tt and ss, sample 1.

## Larger gmin steps made inl slower
- Symptom: with `option gminfactor=100` the inl sweeps of the clean-clone CI of 81034aa took 91k to 116k Newton iterations at ff sample 1, ss and tt sample 2, against 65k to 105k with the default steps in the run of 187fc65, and the whole CI did not get shorter.
- Cause: the first 41 points of one tt sweep, on which the option was tried, took a third fewer iterations, but that did not hold over whole sweeps and other samples.
- Fix: back to the default gmin steps. CI time stays open on the pending list.
- Run: `.ci/run` on clean clones of 187fc65 and 81034aa.

## Warm-started inl points fall back at the calibration switch gates
- Symptom: in the clean-clone CI of 0d6e288 the inl sweeps took 27k to 105k Newton iterations, and 36 to 183 of the 256 warm-started points of a sweep ended in dynamic gmin stepping; inl at ss sample 1 took 11.3 minutes for its sweep. Splitting each code change into eight linear steps of the changing bit (2,048 points) still gave 176 fallbacks, raising itl2 to 400 kept every fallback and tripled the iterations, repeating each code at a second point gave no fallback on the repeats, and abstol 1e-10 with vntol 1e-5 changed nothing. So a point fails on the new code however small the change, and not on a poor predictor or a tolerance.
- Cause: traced by adding 10 GOhm from the nodes of one cell type at a time to its VSS on the first 32 points at ss sample 1 (22 fallbacks without): sol_stage, sol_bias, sol_cmp, sol_msb, sol_lsb and sol_ref left 19 to 22, sol_drv 7, and within sol_drv the G_CALA and G_CALB outputs alone 8. Those gates of the calibration switches are pulled down through the make-before-break interlock (MN13 with MN13a or MN13b), which conducts only while the output or dump gate of the same source is high. While Newton moves the output and dump gates of a changing bit, the calibration gates of that source lose their path to VSS within the iteration, and the iteration does not settle.
- Fix: inl runs with `option rshunt=1e10` (10 GOhm from every node to ground). At ss sample 1 the sweep fell from 677 to 140 s (105k to 18.5k iterations, 148 to 22 fallbacks); the INL of every code moved by at most 0.0003 LSB, inl_lsb from 0.249635 to 0.249400, and no current by more than 0.16 uA, comparing the same deck with and without the shunt. The interlock stays as it is in the circuit: it is what keeps each source's current flowing through every transition.
- Run: the sweep deck of inl at ss sample 1 from the clean-clone CI of 0d6e288, copied, with its points traced through ngspice's shared library; then `signoff sim signoff/soltrack.toml inl --corner ss` (3.3 minutes for both samples, inl_lsb 0.2494 and 0.0865).

## VDD ripple at ss through the PMOS mirror gate PB
- Symptom: 50 mV of VDD ripple at 10 MHz moved the mid-code current by 0.136 % of full scale at ss (CI of 0d6e288), against 0.1 %. The earlier note put this on G1's replica feed; a deck copied from that run disproves it: making MPASS four times as resistive halved the ripple on G1 and SUM (11.5 to 5.1 mV peak to peak) and left the output deviation at 10.6 uA.
- Cause: the same deck with the bias nodes saved shows VCN carrying 5.9 mV and VSW 4.5 mV peak to peak. VCN sets the drains X of the units through their cascodes, and at ss, -20 C, 1.71 V those drains sit at 0.198 V, just inside saturation, so X's ripple (4.9 mV) moves every conducting unit's current. VCN and VSW are fed by PMOS mirrors (M7, M8) whose gate PB had its capacitance to VSS only, so at 10 MHz PB did not follow VDD and the mirrors' source-gate voltage carried the ripple.
- Fix: 3.6 pF of MIM capacitance from PB to VDD (C18, C19 in sol_bias). With the ripple started after the output settles, the deviation at ss and 10 MHz is 0.140 % without them, 0.103 % with 1.8 pF, 0.072 % with 3.6 pF and 0.045 % with 7.2 pF; 3.6 pF was taken: it meets the row with a quarter to spare at half the area of 7.2 pF, and delays the turn-on by less (the full-scale start-up deck settles within a quarter LSB 0.49 to 0.58 us after EN, against 0.43 to 0.53 us before). The ripple benches now start the ripple at 1.5 us instead of 0.8 us, because with the capacitors the output is still up to 14 uA from its final value between 0.8 and 0.9 us, and within 0.1 uA at 1.5 us.
- Run: the ripple_vdd decks of ss at 10 MHz from the clean-clone CI of 0d6e288, copied, with the stage's and sol_bias's nodes saved, each variant edited into the copied cells; then `signoff sim signoff/soltrack.toml ripple_vdd --corner ss` (0.0367 % at 1 MHz, 0.0722 % at 10 MHz), and codes, settle, ripple_vhh and bias_loop at ss and cal_tr and idd at tt with the same figures as before or within their rows; the clean-clone CI of 5eb1eb4 gives 0.031 % at tt and 0.030 % at ff.

## Calibration adds more error than it removes at the built spread
- Symptom: over 500 model seeds at tt, the 99th percentile of |INL| is 0.49 LSB after calibration and 0.34 LSB with every trim left at code 8 (yield, tt sample 1, `signoff sim signoff/soltrack.toml yield --corner tt` on the state of 5c1ad5b). On transistors the model's searches leave code 8 on all but one MSB of the four inl samples at tt and ff.
- Cause: the block copies give each MSB a spread of 0.057 LSB (1 sigma), a quarter of a trim step, against the 0.4 LSB that the plan budgeted. With the comparator offset (0.10 LSB, 1 sigma) the searches then move an MSB by a whole step at random, and the common residue of the rounded average stays in every MSB.
- Fix: none yet. Every INL row is met (0.15 to 0.27 LSB on the transistor samples) and the model's DNL yield is 100 %. A finer trim step, or a search that keeps code 8 when both searches straddle it, would remove the added error; neither is built.
- Later: with the spreads of the clean-clone CI of ce5f462, the calibrated 99th percentile reaches 0.522 LSB over the 500 seeds of ss sample 1, where 6 seeds exceed 0.5 LSB (0.65 LSB at most), and 4 of tt sample 2's seeds do. It is a model figure and gates nothing; every transistor INL row is met (at most 0.306 LSB over the 24 samples of `make inl-samples`).

## Reference unit reads lower in the whole DAC than on its own
- Symptom: the block copies of the yield bench put the reference 0.085 LSB above 16 binary LSBs, the drawn centring offset, while inl's unit sweep of the whole DAC reads ref_err_lsb of -0.014 to -0.071 LSB on its samples (clean-clone CI of f4c2b31, and the same samples since).
- Cause: not found. The copies hold every output at 0.8 V; in the DAC the binary sources are measured at SUM (about 1.1 V at codes 0 to 15) and the reference through the comparator load. The sources' output conductance (0.09 % per volt) explains less than 0.01 LSB.
- Fix: none yet. The model's centring offset (0.0625 LSB) stands as designed, and INL is met with the reference as the DAC measures it.
- Later: since sol_msb lost twelve devices (fe9d177), the same sample numbers draw new mismatch, and the unit sweep reads the reference 0.018 to 0.183 LSB above 16 binary LSBs on the six samples of the clean-clone CI of ce5f462 and 0.009 to 0.198 LSB above on the 24 of `make inl-samples` on fe9d177. The low readings belonged to the earlier draws of samples 1 and 2.

## VHH rising with VDD up overstresses M1
- Symptom: on the whole DAC with the extracted stage, VDD up, VHH rising from 0 V to 5.25 V in 1 us at code 0 put 2.456 V across M1's drain and source at ff, above 1.98 V for 9.1 us. The 10 us ramp gave 2.179 V, and at full scale 2.342 and 2.116 V. tt and ss read 2.08 to 2.40 V.
- Cause: with VDD up, MSWITCH and MPASS hold G1 at the replica, so G1 takes no share of the edge. G2 was coupled to OUT by CG2A and to VSS by CG2B, about 0.6 of the edge against a DC share of 0.4 with G1 held, so N1 rose about 1 V above its final level while SUM sat on the keeper. The earlier compensation had matched the shares referred to VSS, which holds only with VDD at 0 V.
- Fix: G2's capacitors go to G1 and G3 (CG2L and CG2U, 19 x 19 um each, equal because RUPPER equals RLOWER), so G2 sits at the capacitive midpoint of G1 and G3 in both orders of the supplies, and CG1T shrank from 24 to 20 um so that G1 keeps its share with VDD at 0 V (commit e8311b1). Larger G2 capacitors lower G3's share with VDD up (M3 1.80 V at ss with 20 um), smaller ones raise M2 on the ramp with VDD at 0 V, so 19 um was taken from trials of 18, 19 and 20 um. A clamp across M1 was not needed.
- Run: stress_ramp with the four new cases at tt, ss and ff before and after (`signoff sim signoff/soltrack.toml stress_ramp`), worst 1.800 V at ss after (M3, full scale, 1 us ramp); compliance, settle, the stress benches and both ripple benches at tt, ss and ff after.

## MIM capacitors clipped by the generator
- Symptom: a 32 x 32 um CG3 came out of the layout script as a 30 x 30 um cell, and the bottom-plate runs then landed on resistor contacts.
- Cause: the kit's MIM generator limits each side to 30 um and clips a larger request without an error.
- Fix: CG3 stays at 30 um and the G2 capacitors are 19 um. The script's capacitor table says so. The capacitors are now placed after the MOS row, each slid right until its bottom-plate run is clear of the other runs.
- Run: `signoff run signoff/sol_stage.toml` (drc, lvs) while redrawing, the last at 0d287e1 (SIGNOFF PASS).

## Model gave every MSB the first MSB's trim sources
- Symptom: model_err_lsb reached 0.024 LSB at ff sample 4 (MSB 3 at trim code 7) and 0.031 LSB at ff sample 8, against about 0.006 LSB on samples where no code moves.
- Cause: Sample.from_currents gave every MSB the corner's trim sources as measured on the first MSB, so a moved code carried that MSB's own trim mismatch unmodelled. The 2 LSB trim source alone spreads from 1.94 to 2.05 LSB across the MSBs of one sample.
- Fix: inl steps every MSB's trim code through 7, 3, 1, 0 and 8 at full scale and reads each MSB's current at its own output switch, so T0 to T3 come from four points that replace the old trim steps of the first MSB, and the unit sweep keeps its 28 points. For each trim bit the switch currents summed over the MSBs must match the output's change within 0.01 LSB, or the bench fails (commit 5fe78a8). The model's error on the same code sweeps fell to 0.003 to 0.007 LSB, against 0.005 to 0.024 LSB with the first MSB's sources.
- Run: inl at ff samples 1, 2, 4, 7, 8, 13 and 16 and at ss samples 1, 2, 3, 5 and 6, before and after, schematic with the stage extracted (samples above 2 through signoff's own header with the sample's seed, outside `signoff sim`).

## Trim-source check too tight at 85 C
- Symptom: in the clean-clone CI of 80f47be both inl_xtemp samples stopped with "trim source T3: the MSB switches add up to 29.7681 LSB, the output moved by 29.7511 LSB" (and 29.8614 against 29.8481), so the row was not measured. inl at ff, also swept at 85 C, passed.
- Cause: the check held the sum of the MSB switch currents to the output's change within 0.01 LSB, while at 85 C the output moved 0.045 to 0.057 % less than the switches carried. Where the difference goes was not traced.
- Fix: the check allows the larger of 0.01 LSB and 0.2 % of the change (commit 5cf3351). A misread switch is off by about a fifteenth of the sum, and the tests show that a switch 5 % high still fails. The model's trim sources are read at the switches as before.
- Run: `signoff sim signoff/soltrack.toml inl_xtemp --corner tt` at 5cf3351, 0.152 and 0.158 LSB.

## Clamp tiers let go one after another
- Symptom: after a 10 ns edge to 5.25 V, tier 1 of sol_clamp reached 2.76 V and tier 2 2.53 V as the hold timers ended (tt, schematic, a development deck of the clamp alone).
- Cause: each tier's timer ends at its own time. The first device to turn off takes the voltage while the others still conduct, and a plain pull-down drops the gate whatever the device's voltage.
- Fix: a 20 kOhm resistor from each gate to its source, so while the hold PMOS lets go each gate follows its own tier's voltage and the tiers turn off together. All tiers then stayed within 1.75 V.
- Run: development decks of the clamp at tt, then clamp_release and clamp_stress in `signoff run signoff/sol_clamp.toml` (3.8 to 5.2 us, 1.78 to 1.82 V extracted).

## Clamp standby 6.5 uA at ff, 85 C
- Symptom: the clamp drew 6.5 uA from VHH at 5.25 V at ff, against 1 uA.
- Cause: the 300 um standard-threshold PMOS that drives each gate leaked 5.2 uA at zero gate voltage into the 20 kOhm gate resistor and lifted the gates to 0.12 V.
- Fix: the drivers are pfet_01v8_hvt, and the standby fell to 0.77 uA (0.68 to 0.81 uA extracted over the corners).
- Run: an operating-point deck of the clamp at ff, then clamp_standby in `signoff run signoff/sol_clamp.toml`.

## Clamp let VHH climb after a 1 us hold
- Symptom: in the discharge at ss, -20 C, VHH reached 7.0 V at 1.05 us, just after the clamp let go.
- Cause: with a 1 us hold, the tester's 100 pF still held charge when the clamp turned off, and VHH rose at about 10 V/us, too slowly for the 0.1 us detector to fire again.
- Fix: the hold resistor went from 550 to 1400 um of res_high_po, a 2.6 us hold, and VHH then peaked at 5.03 V. The release after a 10 ns edge on a live rail stays under 10 us (5.2 us at ff).
- Run: clamp_hbm at ss on the schematic, before and after.

## Clamp tiers shared a ramp unevenly
- Symptom: without tier capacitors, tier 1 took 2.33 V of a 1 us ramp to 5.25 V. With the first capacitors XM3 took 2.25 V at ss on the schematic, and the extracted clamp later put 1.89 V on XM1 at ff.
- Cause: each p-well sits on the deep n-well at VHH, so the tiers' junction capacitances to VHH split the edge unevenly, and the ratio of MIM to junction capacitance differs between corners and between the schematic and the extraction.
- Fix: tier capacitors of 30 x 27, 30 x 26 and 30 x 28 um, set on 1 us ramps at ss and ff in both views (1.83 V schematic, 1.82 V extracted at worst).
- Run: clamp_power at ss and ff, schematic and extracted, at each step; the last in `signoff run signoff/sol_clamp.toml` at 0339641.

## Extracted clamp slowed every whole-DAC bench
- Symptom: with sol_clamp in sol_core, codes at tt took 138 s of ngspice time against 104 s without it, and stress_ramp 206 s against 137 s.
- Cause: Magic writes one device for each gate stripe, so the clamp's three 3000 um devices and its drivers came out as 702 transistor instances, more than a third of the whole DAC's.
- Fix: the Makefile folds the parallel fingers of the extraction into one instance with m each (scripts/merge_fingers.py), 18 instances in all, and the whole-DAC configurations simulate that netlist. codes gives the same figures to every printed digit in 107 s.
- Run: `signoff sim signoff/soltrack.toml codes --corner tt` without the clamp, with Magic's netlist and with the folded one.

## Pad diodes broke every DC bench
- Symptom: with the pad diodes drawn into the stage, stage_compliance read 41 % at every corner, the whole DAC's compliance 38 % at tt, and stress_off stopped with a time step too small.
- Cause: the kit's pd2nw and pw2nd cards carry a series resistance (rs_int) near 1e-12 ohm at areas in um2, so each extracted diode put an internal node of about 1e12 S beside OUT and ngspice lost current in steps near a milliampere. The card's model sits inside each diode's subcircuit, so an altermod needs Magic's instance names, which move with the layout.
- Fix: scripts/sim_netlist.py gives those diodes rs_int=0 in the netlist that every configuration simulates, written by the Makefile from signoff extract. stage_compliance came back to 0.0117 %, compliance to 0.0109 % and stress_off to 1.648 V at tt, the figures of the stage without the diodes.
- Run: `signoff sim signoff/sol_stage.toml stage_compliance` and `signoff sim signoff/soltrack.toml compliance stress_off` at tt, before and after 1098f83.

## Positive pad discharge overstressed M1 before the clamp turned on
- Symptom: pad_hbm_pos put 2.18 V across M1's drain and gate at ss, 0.75 ns into the pulse, with OUT at 9.3 V and VHH at 8.25 V. With the 2 ns rise it read 2.11 V even after a first fix.
- Cause: OUT and VHH charge their few picofarads from the tester's inductance faster than the clamp's tiers turn on, and the stage's gates lag N1 on such an edge. The tester's inductance also set the rise: 7.5 uH gave 8.7 ns, the slow end of the model's 2 to 10 ns, and 1.5 uH gives 2.0 ns.
- Fix: each tier's detector pull-down MT went from 20 to 160 um and its gate driver MD from 300 to 600 um, so the clamp conducts sooner, and with the 2 ns rise VHH peaks at 6.7 V at ss (8.0 V with MT at 80 um and MD at 300 um). On the extracted clamp's netlist, MT four times larger gave 1.72 V with the 8.7 ns rise, and MT eight times with MD twice gave 1.83 V with the 2 ns rise. The pad decks now use the 2 ns rise, and pad_hbm_pos reads 1.58 to 1.83 V. With the first clamp and the 8.7 ns rise, an ideal 5 pF or 20 pF on VHH gave 2.11 and 1.97 V, a capacitance the faster clamp does without.
- Run: pad_hbm_pos at ss on copies of the extracted netlists with the trigger devices scaled, then `signoff run signoff/sol_stage.toml` at b2729e3.

## Pad decks read the peak late
- Symptom: with a largest step of 2 ns the positive discharge read 2.085 V on the stack, against 2.15 to 2.19 V with finer steps.
- Cause: the peak is a spike inside the first nanosecond.
- Fix: each pad deck runs the first 5 ns at a 0.05 ns step, then the whole pulse.
- Run: pad_hbm_pos at ss with both steps.

## Pad diode strips missed the tap ring
- Symptom: LVS found the VSS ring of the VSS-to-OUT diode open, and DRC reported li.3 and m1.3b at its contacts.
- Cause: the added local-interconnect strip stopped 5 nm short of the generator's ring, and the contacts were placed on the ring's centre line over the generator's own.
- Fix: the strip runs 0.17 um onto the ring, and the contacts sit between the rings.
- Run: `signoff run signoff/sol_stage.toml` (drc, lvs) while drawing.

## CI over its budget with the ESD protection
- Symptom: the first clean-clone CI with the clamp and the pad's protection (ea063c0) passed every row but took 31.8 minutes and 170.8 core-minutes against 30 and 150. Later runs took 28.5 and 154.0 (7af081d) and 31.4 and 166.0 (a9afa8d).
- Cause: the clamp's configuration and the pad's rows add about 4 core-minutes, the clamp about 3 % to each whole-DAC bench, and the planted fault of the reference unit reran the yield bench's six mismatch runs. The machine's speed varied as much again: codes at tt took 1.7 minutes in one run and 2.4 in another on the same circuit.
- Fix: the reference unit and the trim steps are checked at DC in make check (make array-check), which now catches two planted faults in seconds, the stage's fault rebuilds only what it changes, the ripple decks run 1 MHz at a 5 ns step with the same figures to four digits and 10 MHz at a 2 ns step (ripple_vdd at ss 0.07107 % against 0.07127 %, ripple_vhh equal to six digits), and the inl sweeps converge without gmin stepping at most points (next note). The clean-clone CI of d094920 took 21.9 minutes and 125.5 core-minutes, inside the budget, and two later runs on the same circuits and benches took 24.4 and 138.6 (988d5ab) and 28.0 and 164.6 (8f5a244), the last over it with every bench slower. The budget is met at the machine's usual speed but not with a quarter to spare; the ss sweeps of inl, which still fall back to gmin stepping at about 20 codes, are the largest item left.
- Later: the clean-clone CI of ce5f462, after the change to the trim sources, took 34.4 minutes and 194.7 core-minutes, with the OpenROAD flow, which no circuit touches, at 11.7 core-minutes against 6.0 in the run of d094920 and every bench 1.3 to 2.3 times as long but inl at ss.
- Run: clean-clone `.ci/run` of ea063c0, 7af081d, a9afa8d, d094920, 988d5ab, 8f5a244 and ce5f462; `signoff sim signoff/soltrack.toml ripple_vdd ripple_vhh --corner ss --at f_ripple=1e6` at both steps; the ripple decks of tt and ss at 10 MHz from the CI run of a9afa8d at 2 ns; the inl sweep of ff sample 1 with itl2 of 50 and 200 (445 s and slower).

## inl sweeps fell back to gmin stepping at most binary steps
- Symptom: the code sweep of inl at ff, sample 1, fell back to gmin stepping at 116 of its 256 points and took 60,512 Newton iterations and 7.4 minutes; inl and inl_xtemp together took 56 of the 158 bench core-minutes of the CI run of a9afa8d.
- Cause: two things. Each gate of every sol_drv is pulled down through a long device in series with three parallel ones (the make-before-break interlock), and the node between them (F11 to F14) sits between off devices whenever its gate is high; Newton lost those nodes at most steps of a binary bit. Toggling one bit back and forth at ff, 85 C fell back at 11 of 19 steps; 100 MOhm on the internal nodes of sol_drv, and on F11 to F14 alone, brought that to one, while the same shunts on the nodes of every other block changed nothing. Second, ngspice starts each new DC point from the last two points extrapolated, and in a sweep where each step turns a different source on that extrapolation drives the last source's gates past the rails; the toggle of an MSB at code 112 still fell back at 11 of 19 steps with the shunts.
- Fix: the inl bench ties F11 to F14 of each driver to VSS through 100 MOhm (1 and 10 GOhm left more points to gmin stepping) and visits every state of both of its sweeps twice, reading the second visit, so that each step starts from the solution itself. The ff sample-1 sweep then took 10,567 iterations and 1.5 minutes with no fallback after its first point, and no current of that sweep, or of the tt sample-1 sweep with the shunts alone, moved by more than 1.1 nA (4e-5 LSB). In the clean-clone CI of d094920 the eight sweeps of inl and inl_xtemp agreed with those of a9afa8d to 2.3 nA at every code but code 251 of tt sample 2 (50 nA, 0.0016 LSB, whose two solutions in d094920 agree exactly), and inl, inl_xtemp and model_agree moved by at most 4e-6 LSB. Together the two benches took 27.4 core-minutes instead of 56.0; at ss, -20 C about 20 codes a sweep still fall back, and shunts on every block's nodes, iteration limits up to 400, spice3 gmin stepping and a gmin of 10 or 100 pS did not change that on decks that toggle one bit. An rshunt of 100 MOhm on every node removed most of them (3 of 21 left on one toggle deck), but it loads each node with 10 nS and is not used. inl at tt took 4.2 core-minutes for both samples instead of 11.8, and inl_xtemp 4.7 instead of 14.6, with every reported figure equal to five digits except untrimmed_levels_inl_lsb of inl_xtemp sample 1 (0.146855 against 0.14677). Stepping each bit through four points instead cut the ff sweep to 2.6 minutes but made tt four times slower.
- Run: the sweep deck of ff sample 1 from the CI run of 8f1c840, alone and with the changes; toggle decks of one bit at ff and at ss; `signoff sim signoff/soltrack.toml inl --corner tt` and `signoff sim signoff/soltrack.toml inl_xtemp --corner tt`; clean-clone `.ci/run` of 91f1804 and d094920.

## Trim sources ran into VDD
- Symptom: with every trim loaded at code 8, the state that a calibration leaves on nearly every MSB, idd read 1.13 mA at tt against 0.4 mA. The bench had loaded every trim at 15, a state that no calibration leaves, and read 0.31 mA there.
- Cause: each trim source whose bit was low was steered into VDD through a switch of its own, driven by an inverter of the bit. At code 8 the 0.25, 0.5 and 1 LSB sources of the 15 MSBs drew 26.25 LSB (0.82 mA) from VDD at every DAC code. That current never reaches OUT, so it is supply overhead, not part of the full-scale current.
- Fix: the four switches into VDD and their inverters are gone. With its bit low a trim source's drain is left open, its cascode and source fall into triode, and it carries no current. idd reads 0.3116 mA at tt and the full scale stays at 7.9163 mA. A trim source now turns on from triode when the search sets its bit; in the block deck sol_msb_trim_tr the comparator's load difference is within 8e-5 of a trim step of its final value 150 ns after each step, when the comparator clock rises, and within 0.008 of a step after 30 ns, at tt, ss and ff. The idd bench now loads every trim at code 8.
- Checked on fe9d177: `signoff sim signoff/soltrack.toml cal_tr --corner tt --samples 2` stored code 8 on both samples, the best code of the DC run (code_err 0). `make inl-samples` met every row on all 24 samples (INL at most 0.306 LSB, the model within 0.0068 LSB), with eleven samples moving one to five codes. `make crossings` found every block working. With twelve fewer devices in each sol_msb (180 in the array), a mismatch sample of a given number draws differently for the devices that follow, so the samples are new ones; sol_ref is unchanged, yet the reference unit of every sample reads differently than before.
- Run: `signoff sim signoff/soltrack.toml idd --corner tt` on 2d58856 (1.13 mA) and fe9d177 (0.3116 mA); benches/blocks/sol_msb_trim_tr.sp at tt, and copies with its .lib, supply and temperature lines set to ss (1.71 V, -20 C) and ff (1.89 V, 85 C); cal_tr, `make inl-samples` and `make crossings` on fe9d177; clean-clone `.ci/run` of ce5f462, where every row is met and idd reads 0.3116 mA.
