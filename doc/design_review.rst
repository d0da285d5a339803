Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand, each at
its worst corner. A second reading of the plan and the specification added S1 and S2. Each finding
had a failing case, and the plan or the circuit was changed for it. The last column names the bench
or test that now covers the case, and what it has shown so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The MSB under calibration kept its output or dump switch at VSW, so about half of its current
       missed the active load and every search ended at code 15.
     - serious
     - sol_drv drives its four gates one-hot at VSW, make-before-break. With SA or SB high, G_OUT and
       G_DUMP are held at 0 V.
     - cal_tr prints the current reaching the active load against the current the same MSB sends to
       SUM (i_load_ua, i_sum_ua). The codes row.
   * - R2
     - The reference was an MSB at trim code 8 (0.4 LSB, 1 sigma), and every MSB copies its error while
       the binary section stays untrimmed.
     - serious
     - sol_ref uses the unit finger of the binary section, 128 um2 of gate. The 2 LSB trim source is the
       same finger as the smaller three.
     - inl prints ref_err_lsb for each sample. The block bench sol_array_match gave 0.045 to 0.061 LSB
       (1 sigma) over 60 samples.
   * - R3
     - Every whole-DAC bench had to calibrate for 36.4 us on transistors before it could apply a code.
     - serious
     - TRIM_LOAD and TRIM_IN load stored trims at a start event, and CAL_DONE rises without a search.
       TRIM_OUT reads the codes back.
     - The RTL testbench (trim load at reset release and at a rise of EN). Every whole-DAC bench but
       cal_tr starts from a trim load.
   * - R4
     - The G3 follower gated by OUT had no fixed drain level within 1.98 V of both ends of the swing.
     - serious
     - Its drain returns to N2, which follows OUT. Its current (0.7 uA at OUT 1.2 V, tt) bypasses M3.
     - The stress benches print the network figure (vmax_network_v), held to 1.98 V by a goal of our own.
   * - R5
     - Without a replica, G1 fell to the 1.2 V floor and SUM sat at 0.3 to 0.4 V at full scale.
     - serious
     - sol_stage takes IREP and VDD. A copy of M1 standing on a unit-source copy sets G1. The VHH floor
       takes over when the replica is off.
     - compliance prints SUM at OUT 1.2 V and full scale.
   * - R6
     - The CI time budget did not hold with calibration on transistors in every bench.
     - moderate
     - Trim load in every bench but cal_tr. Calibration at every corner and the 500 seeds stay on the
       model.
     - The minutes of each bench in the README, from the CI log.
   * - R7
     - A short low pulse on EN could stop the analog blocks while the sequencer went on deciding.
     - moderate
     - EN is synchronised in sol_ctrl, and en_a drives sol_bias and sol_cmp.
     - The RTL testbench runs a 30 ns pulse inside a decide cycle and a 60 ns pulse across its closing
       edge. logic_bench, with the comparator's decision from the model, runs four pulses in a
       decide cycle and checks that en_a and the sequencer agree and that the codes are right.
   * - R8
     - Gating the whole logic clock after calibration froze the code register.
     - moderate
     - Only the sequencer and the trim registers are gated. The code register and decoder stay on CLK.
     - The RTL testbench and logic_bench apply codes after done. The codes row.
   * - R9
     - With G3 clamped at VHH - 1.0 V, M3's Vds at OUT = VHH and full scale reached 1.86 V at the fast
       corner.
     - moderate
     - G3 settles at VHH - 0.8 V, set by the divider from G3 to G1 against the pull-up resistor.
     - stress_sweep at code 255 from 0 V to VHH.
   * - S1
     - Trim codes held from -20 C to 85 C. A 0.40 LSB mismatch error shrinks to 0.31 LSB while the trim
       still corrects 0.40, and over 15 MSBs the INL gains about 0.18 LSB (1 sigma).
     - serious
     - Every source uses one finger (L = 1 um, 8 um2 of gate for each LSB), so the untrimmed MSB error is
       0.04 to 0.05 LSB (1 sigma, sol_array_match) and its drift over temperature about 0.01 LSB.
     - inl_xtemp: trims searched at -20 C, INL measured at 85 C on the same sample.
   * - S2
     - A PMOS follower with its gate on a ladder tap, sharing its source with G3, sees 2.05 V gate to
       source when OUT at 0 V pulls G3 down to 1.2 V (VHH 5.25 V).
     - serious
     - The VHH - 0.8 V limit comes from the res_high_po pull-up and the G3 to G1 divider, so no MOS sits
       between VHH and G3.
     - The network figure of the stress benches, at OUT = 0 V and OUT = VHH.

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed in the same way, by working cases on its schematic at the
worst corner. A second reading of that review and of the revised plan added V1 to V5, whose fixes
are folded into R10 to R12. The last column names the bench that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - VHH ramping to 5.25 V in 1 us with VDD at 0 V put 2.55 V across M1 (tt and ff), and a 10 us
       ramp left 1.78 to 1.82 V on M2. With VDD absent the gate ladder follows a VHH edge through
       its capacitors only.
     - serious
     - The gate ladder is a compensated divider for an edge on VHH with OUT at VHH: CG1T (24 x 24 um
       MIM) from G1 to VHH gives G1 its DC share of the edge, and CG2A grew from 22 to 28 um. The
       fix of C2 later moved G2's capacitors to G1 and G3 and made CG1T 20 x 20 um.
     - stress_ramp (1, 10 and 100 us ramps with VDD at 0 V, VDD rising after VHH, VHH falling with
       VDD on), with rows of our own for the stack and the network.
   * - R11
     - The IREF pin sat at up to 1.58 V at ss, which leaves a PMOS reference source 0.13 V.
     - serious
     - A native VBN follower (nfet_05v0_nvt) with its drain switched off in power-down, so the pin
       sits 0.53 V below VDD at ss. Every bench feeds IREF from a PMOS mirror on a quiet supply at
       VDD's DC value.
     - bias_loop prints iref_v and iref_headroom_v at every corner.
   * - R12
     - The search ends on the largest trim code at or below the reference, so every MSB sits 0 to
       0.25 LSB low, and the common part of that residue reaches the INL.
     - moderate
     - The reference unit is 0.08 LSB larger than 16 LSB (2.01 um fingers), the grid step nearest
       the 0.0625 LSB that minimises the largest common residue over the comparator's measured
       offset spread (1 sigma 0.10 LSB). scripts/reference_offset.py gives the number, and the
       model repeats it from its own search (reference_offset_model_lsb of the yield bench, 0.0625
       LSB at tt with the offset spread of ten comparator copies).
     - inl prints reference_lsb, and yield prints the model's centring offset beside the drawn one.
       `make inl-samples` runs eight samples at each corner.
   * - R13
     - CI took 28.5 minutes (184 core-minutes), each inl sample 12 to 22 minutes.
     - moderate
     - The DC decks of inl and cal_tr warm-start every point through an idle event-driven
       instance, stress_sweep and compliance ramp OUT slowly in a transient, and codes, idd and the
       1 MHz ripple runs take larger steps where they only average. That still left most inl
       points in gmin stepping, because the gates of the calibration switches lose their path to
       VSS inside a Newton iteration; inl now shunts every node with 10 GOhm, which moves no code's
       INL by more than 0.0003 LSB. The clean-clone CI of 5eb1eb4 took 18.0 minutes and 97.9
       core-minutes of user time, its longest run 6.9 minutes.
     - The minutes table in the README, from the run folders of the clean-clone CI run.
   * - R14
     - stress_off stopped 0.9 us after VDD fell, while G3 and the G1 floor settle over microseconds.
     - moderate
     - After its transient, stress_off sets VDD and EN to 0 V and sweeps VHH in DC from 0 V to the
       top of its range, so the steady state with VDD absent is part of the figure.
     - stress_off.
   * - R15
     - The leaf schematics were grids of devices joined only by net labels.
     - moderate
     - Every leaf is drawn with wires, sol_stage first (the stack in a column and the network beside
       it), then sol_ref, sol_lsb, sol_msb, sol_drv, sol_cmp and sol_bias. The generated netlists
       are byte for byte the ones before, so device order and mismatch draws are unchanged.
     - `make netlists`, checked by CI against the committed netlists.
   * - R16
     - The VBN loop's phase margin came only from block decks with a hand-kept copy of sol_bias.
     - moderate
     - bias_loop opens the loop at the follower's gate on sol_bias as netlisted, with the whole array,
       the stage and the comparator attached, and measures it by voltage and current injection.
       The hand-kept decks are gone.
     - bias_stability, at least 45 degrees at every corner.
   * - R17
     - ripple_vhh at 10 MHz is bounded by the load itself. The laser model's 1 pF pad carries
       6.3 uA (0.079 % of full scale) at 100 mV and 10 MHz.
     - minor
     - None, because the stretch row cannot be met with that pad. Its pending reason carries the
       analysis.
     - ripple_vhh (stretch, gates nothing).
   * - V1
     - A capacitor that only matched the floor's resistive ratio left M1 near 2.0 V and moved the
       stress to M2 (about 2.5 V) on a 1 us ramp.
     - serious
     - Capacitors on all three gates (R10).
     - stress_ramp prints all three stacked devices and the network.
   * - V2
     - A reference mirror on the rippled VDD would carry the ripple into every unit (0.25 % of full
       scale at code 128).
     - serious
     - The benches' mirror runs from its own quiet supply at VDD's DC value, and both ripple decks
       say that they leave out the reference's own supply rejection.
     - ripple_vdd and ripple_vhh.
   * - V3
     - A fixed larger reference centres the residue only at zero comparator offset.
     - serious
     - The reference offset minimises the largest common residue over the comparator's offset spread
       (R12).
     - inl, and the model's centring offset in the yield bench.
   * - V4
     - A 100 us ramp on the whole DAC with its logic would take hours a corner.
     - moderate
     - With VDD at 0 V the logic is unpowered, so stress_ramp runs the core with the DC logic
       stand-in, and its 100 us ramp stays in CI.
     - stress_ramp.
   * - V5
     - The plan tied the reference driver's D low and put the laser pad capacitance from OUT to VHH.
     - minor
     - The plan now matches the circuit: D is tied high and the pad capacitance runs from OUT to VSS.
     - idd, and the laser model in benches/lib.

Review of the signed-off design
-------------------------------

The design signed off at 1456343 was read again with decks on the whole DAC and on single cells,
and inl was run on 14 further mismatch samples at each of ff and ss. Two findings blocked a
release (C1, C2). A later reading of the plan for the comparator, the power-up order and ESD added
D1 to D3, of which D3 belongs to the comparator and D1 and D2 to the ESD protection.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, -20 C, 1.71 V with the resistors low, 505 uA in the 1.6 kOhm load puts CALA at
       0.90 V, so the PMOS input pair gets 0.81 V of source-gate voltage and DEC stays high for
       +1 and -1 uA. Calibration cannot run on such a part.
     - blocks release
     - The input pair is an nfet_01v8_lvt pair (W=32 L=0.5, two fingers) on a clocked 2/0.5 NMOS
       tail that limits its current, so it works from 0.57 V to 1.04 V at CALA. Inverters buffer
       the latch outputs ahead of a NOR set-reset latch, so the latch sees equal loads in either
       state. The loads stay at about 2 kOhm, each drawn as two res_high_po segments.
     - cmp_decide on the extracted comparator (signoff/sol_cmp.toml) at tt, ss, ff, ss_rlow and
       ss_hot_rhigh: 2.9 to 9.5 ns in the CI run of 65da7b3. `make crossings` decides both ways at
       every crossing.
   * - C2
     - Whole DAC, stage extracted, VDD up, VHH from 0 V to 5.25 V in 1 us at code 0: 2.46 V across
       M1 at ff, above 1.98 V for 9 us; 2.18 V for a 10 us ramp. MSWITCH and MPASS hold G1 at the
       replica while CG2A couples G2 to OUT at about 0.6 of the edge against its DC share of 0.4.
     - blocks release
     - G2's capacitors go to G1 and G3 (CG2L and CG2U, 19 x 19 um each, equal because RUPPER equals
       RLOWER), so G2 sits at the capacitive midpoint of G1 and G3 whether the replica holds G1 or
       not. CG1T became 20 x 20 um, so G1 still takes its share of an edge with VDD at 0 V. No
       clamp was needed, so no knee has to hold between 1.75 and 1.98 V over the corners.
     - stress_ramp, with four new cases: VHH rising in 1 and 10 us with VDD up at code 0 and at
       full scale, 1.80 V at worst (ss) in the CI run of 65da7b3. compliance, settle, ripple_vdd
       and ripple_vhh hold in the same run, and ripple_vhh fell from 0.206 to 0.155 %.
   * - C3
     - The reference's error against the binary section averages +0.05 LSB at ff and +0.10 LSB at
       ss over 16 samples, against the 0.0625 LSB of R12, with a spread of 0.065 LSB (1 sigma)
       against the 0.05 LSB budget.
     - margin
     - Open. The reference and the binary section are to be sized for the budget, with the
       centring held at every corner, and placed in common centroid once the array is drawn.
     - Planned: inl's ref_err_lsb over `make inl-samples`.
   * - C4
     - At the built MSB spread (a quarter of a trim step) calibration makes the INL worse: the
       model's 99th percentile is 0.42 to 0.50 LSB calibrated and 0.28 to 0.37 LSB at code 8.
     - margin
     - Open. The rule as built, a rule that keeps code 8 unless both searches leave it, and an MSB
       order ranked from the search codes are to be compared in the model.
     - Planned: the yield bench.
   * - C5
     - The ripple_vhh reason took the laser pad's C dV/dt as a floor, but a capacitor of the pad's
       size from VHH into SUM would draw the same current through the stack and cancel it.
     - stretch
     - Open. The current into OUT is to be printed beside the laser current, and one cancellation
       attempted and recorded.
     - Planned: ripple_vhh (stretch, gates nothing).
   * - C6
     - doc/failures.md still said "Fix: none yet" for the VHH ramp with VDD at 0 V, and the
       crossings, inl-samples and comparator-offset tables of the README named older circuits.
     - records
     - The note names the compensated divider and stress_ramp. The three make targets were run
       again on the final circuit, and the README gives every figure, misses too.
     - `make crossings`, `make inl-samples` and `make comparator-offset`.
   * - C7
     - CI's samples leave every trim code at 8, where the model agrees within 0.006 LSB. On
       samples whose searches move codes the difference reaches 0.073 LSB at ff and 0.085 LSB at
       ss, because the model gave every MSB the first MSB's trim sources.
     - margin
     - inl steps every MSB's trim code through 7, 3, 1, 0 and 8 at full scale and reads each MSB's
       current at its own output switch, so the model gets each MSB's four trim sources, checked
       against the output's change. The unit sweep keeps its 28 points.
     - model_agree; `make inl-samples`, where 7 of 24 samples move a code and the model agrees
       within 0.006 LSB on every one (0.024 and 0.031 LSB before, on ff samples 4 and 8).
   * - D1
     - One RC cannot hold the VHH clamp through a discharge and stay off on a ramp. With ideal
       gate drive an RC of 0.1 us lets go at 113 ns while the pulse still carries 0.65 A, and VHH
       runs past 10 V by 150 ns. An RC of 1 us holds, but fires through the whole of a 1 us ramp.
     - serious
     - Each of sol_clamp's three tiers has its own 0.1 us slew detector (100 kOhm, 1 pF), which
       starts a hold timer of 2.6 us (1.3 MOhm, 2 pF) that ties the device's gate to its drain.
       The detector drives an NMOS whose threshold is taken across the tier, and a 1 us ramp gives
       it only 0.2 V, so no separate arming stage is needed. A first hold of 1 us let VHH climb to
       7.0 V at 1.05 us at ss, because the charge left after the release raised VHH too slowly for
       the detector to fire again. A 20 kOhm gate resistor makes the tiers let go together.
     - clamp_hbm, clamp_ramp, clamp_release and clamp_stress in
       signoff/sol_clamp.toml; stress_ramp_vhh_pin on the whole DAC.
   * - D2
     - The embedded SCR adds no modelled path for a negative discharge at OUT. Its anode inside
       the stage lies in n-well joined to the deep n-well at VHH, so at -1.33 A OUT falls to
       -18 V, the current runs through the array switches' drain junctions and the drains of M1,
       M2 and M3, and each stacked device sees about 5.6 V.
     - serious
     - A diode_pw2nd_05v5 of 2000 um2 from VSS to OUT outside the deep n-well, ringed by a p-tap
       at VSS, carries the negative discharge, and a diode_pd2nw_05v5 of 2000 um2 from OUT to VHH
       in the stage's deep n-well takes the positive one to the clamp. The SCR (anode at VSS,
       cathode at OUT) is drawn beside the diode with an n-well of its own, its junctions under
       the kit's diode marker, and counted as unmodelled margin. The extracted diodes' near-zero
       series resistance is removed in the simulated netlist, and the clamp's trigger was made
       faster for the positive discharge.
     - pad_hbm_neg (OUT at -0.83 to -0.92 V, stack within 0.29 V) and pad_hbm_pos in
       signoff/sol_stage.toml; stress_ramp_out_low, stress_off_out_low and stress_step_out_low
       on the whole DAC; benches/blocks/pad_leak.sp for the leakage.
   * - D3
     - The crossings were the PMOS pair's worst cases. An NMOS pair is slowest where the inputs
       sit lowest and its threshold is highest: 11.9 ns at ss, -20 C, resistors high, and 9.6 ns
       at ss, 85 C, resistors high, against 3.5 ns at ff.
     - moderate
     - The comparator has its own configuration, whose corners are tt, ss, ff, ss with resistors
       low and ss at 85 C with resistors high, and the lvt pair was sized for its slowest corner
       with twice the margin to the 25 ns row.
     - cmp_decide at the five corners, slowest 9.5 ns at ss_hot_rhigh.
   * - D4
     - Trim sources whose bit was low ran into VDD, 0.82 mA at code 8.
     - serious
     - With its bit low the source's drain is left open, so it stops.
     - idd at trim code 8, cal_tr, block deck sol_msb_trim_tr.
