# Soltrack

Soltrack is an 8-bit current DAC that sets the bias current of a laser diode in the transmitter of a
SKY130 optical-link chip. It sinks up to 8 mA (1 LSB = 31.25 uA) from the laser cathode, whose anode
sits on the 5 V rail VHH. The output is three 1.8 V NMOS devices stacked in isolated p-wells, with a
gate-bias network that tracks the output, so the cathode can sit anywhere from 0 V to VHH without any
device seeing more than 1.98 V. At start-up the logic trims each of the 15 unary MSB sources against a
reference unit with a StrongARM comparator, searching twice with the loads swapped so that the
comparator's offset cancels.

```
            VDD 1.8 V                                                     VHH 5 V
             |                                                               |
 IREF --> sol_bias --VBN VCN VSW--> sol_array ------- SUM --> sol_stage ------ OUT --|<|-- VHH
             |   \                  15 MSB + trims           3 stacked NMOS,          laser
             |    +-- IREP (1 LSB) -----------------------> G1 replica,
             |                      LSB 8 4 2 1, REF         gates track OUT
             |                        |         |
 CODE EN --> sol_ctrl (RTL) --> sol_drv x20    CALA CALB --> sol_cmp (2 kOhm loads, StrongARM)
 TRIM_IN       ^                                                   |
 CLK           +--------------------------- DEC -------------------+
```

The leaf cells are xschem schematics in xschem/, netlisted into spice/ by `make netlists`.
spice/sol_array.spice and spice/soltrack.spice are hand-written levels above them; soltrack.spice
holds sol_core (the analog part) and soltrack (sol_core with the logic attached through d_cosim).
The logic is SystemVerilog in rtl/, built into an ngspice d_cosim library with Verilator.

## Results

The table comes from the CI run of commit 057a9b0 on a clean clone (`.ci/run`, 2026-12-22), made
from its report by scripts/results_table.py. A worst figure is the worst over the three corners
(tt 1.8 V 27 C, ss 1.71 V -20 C, ff 1.89 V 85 C) and, where a row has samples, over its mismatch
samples. Logic rows come from the RTL.

| row | worst figure, where | view | status |
|---|---|---|---|
| inl | 0.456615 LSB (at most 0.5) at ff sample 2 | schematic | met |
| model_agree |  |  | not measured |
| compliance | 0.02216646 % (at most 0.5) at ff | schematic | met |
| settle | 58.6 ns (at most 100) at ff | schematic | met |
| stress_sweep | 1.60198 V (at most 1.98) at ss vhh=5.25 | schematic | met |
| stress_step | 1.75329 V (at most 1.98) at ff vhh=5.25 | schematic | met |
| stress_off | 1.83228 V (at most 1.98) at ss vhh=5.25 | schematic | met |
| ripple_vdd | 0.000150965 % of full scale (at most 0.1) at ff f_ripple=10000000.0 | schematic | met |
| idd | 0.304027 mA (at most 0.4) at tt | schematic | met |
| codes | 0.0201916 LSB (at most 0.5) at ff | schematic | met |
| cal_tr | 0 trim codes (at most 1) at tt sample 1 | schematic | met |
| cal_time |  |  | not measured |
| logic_bench |  |  | not measured |
| logic_reset | 0 (at most 0) at tt | RTL | met |
| flow_route |  |  | not measured |
| flow_setup |  |  | not measured |
| flow_hold |  |  | not measured |
| inl_xtemp | 0.345292 LSB (at most 0.5) at tt sample 2 | schematic | met |
| stress_sweep_network | 1.89 V (at most 1.98) at ff vhh=5.25 | schematic | met |
| stress_step_network | 1.89302 V (at most 1.98) at ff vhh=5.25 | schematic | met |
| stress_off_network | 1.89236 V (at most 1.98) at ff vhh=5.25 | schematic | met |
| ripple_vhh (stretch) | missed on the schematic: 0.163725 % of full scale (at most 0.05) at ss f_ripple=10000000.0 | | |
| dnl_yield (stretch) | not measured: there is no [[bench]] named yield yet | | |

Verdict of that run: OPEN.

Every simulated figure comes from the schematic, because the stage is not drawn yet. Rows not met
or not built are listed in signoff/pending with their reasons, together with the parts of the
specification that do not exist yet (the stage layout, the Python model, the logic bench around the
model, the OpenROAD flow, the datasheet and two of the four planted faults).

Some points an integrator should know, from the same runs and from the block decks:

- The IREF pin sits at 1.39 to 1.58 V (ff to ss), so the reference current source has as little as
  0.13 V of headroom below VDD at the slow corner (sol_array_units and sol_bias block decks).
- After EN rises, VBN overshoots to 1.3 to 1.5 V and VSW needs 0.5 to 0.7 us to settle (sol_bias
  block decks). The benches apply their first code 1.0 us after reset.
- A VHH ramp of 0.5 us with VDD at 0 V put 2.22 V across M1 in one run at tt. Slower ramps have
  not been simulated.
- The loop that drives VBN has 61 to 62 degrees of phase margin at the three corners (sol_bias_tt,
  sol_bias_ss and sol_bias_ff, block decks that CI does not run).

## Running it

The project needs the machine's chip tools on PATH: ngspice 45, xschem, Verilator, Icarus Verilog,
the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. signoff's last line
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

| command | what it does |
|---|---|
| `make typical` | sets up (netlists, d_cosim library, Python packages) and runs the whole DAC with its logic at the typical corner, printing its figures |
| `make check` | sets up, runs the Python and RTL tests and `signoff run signoff/soltrack.toml` (which also compares the locked limits), then prints the open items |

`make check` is the test command, and CI (.ci/run) calls it after regenerating the netlists and
checking them against the committed ones. `make blocks` runs the development decks of single
blocks in benches/blocks/, which CI does not run.

## Run time

The minutes of each bench and corner in the same CI run, summed over samples and swept parameters,
from its run folders by scripts/bench_minutes.py. The whole run took 34 minutes on 8 cores. Two
figures miss the plan's budget of 100 core-minutes and 15 minutes for any one run: the total, and
each inl sample, which takes up to 22 minutes because every DC point of its 256-code sweep needs
about 100 Newton iterations.

| bench | tt | ss | ff |
|---|---|---|---|
| cal_tr | 11.2 |  |  |
| codes | 2.4 | 2.5 | 2.4 |
| compliance | 3.5 | 4.7 | 3.6 |
| idd | 1.2 |  |  |
| inl | 28.1 | 43.7 | 23.2 |
| inl_xtemp | 15.3 |  |  |
| logic_reset | 0.0 |  |  |
| ripple_vdd | 5.9 | 5.4 | 5.5 |
| ripple_vhh | 4.6 | 4.8 | 4.7 |
| settle | 1.8 | 1.9 | 2.0 |
| stress_off | 1.4 | 1.4 | 1.3 |
| stress_step | 2.2 | 2.1 | 2.1 |
| stress_sweep | 7.4 | 7.3 | 8.9 |

Total: 212 core-minutes.

## Layout of the project

| folder | holds |
|---|---|
| xschem/ | leaf schematics |
| spice/ | netlisted leaves (generated, each says so in its first line), sol_array and soltrack |
| rtl/ | sol_ctrl.sv, its d_cosim wrapper sol_cosim.sv, and rtl.mk |
| benches/ | signoff decks, the command benches inl.py and cal_tr.py, bench libraries in lib/, block decks in blocks/ |
| benches/measure/ | measurement scripts (INL, settling, ripple deviation, largest terminal pair) |
| signoff/ | soltrack.toml, the locked limits copy, pending |
| tests/ | pytest tests of the measurement scripts (inputs in cases/), the RTL testbench and reset test in rtl/ |
| doc/ | design review table, design failures |
| scripts/ | the generators of the README's results and minutes tables, from a signoff run's folder |
