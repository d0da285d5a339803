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
       edge. Both end with correct codes.
   * - R8
     - Gating the whole logic clock after calibration froze the code register.
     - moderate
     - Only the sequencer and the trim registers are gated. The code register and decoder stay on CLK.
     - The RTL testbench applies codes after done. The codes row.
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
