"""INL after calibration on transistors, with the trims that the model's searches give for this sample."""
import argparse
import os
import re
import sys

import numpy as np

from runspice import MeasureError, ROOT, dc_sources, environment, header_lines, solver_options, points, run, warm_start

sys.path.insert(0, str(ROOT / "benches" / "measure"))
sys.path.insert(0, str(ROOT))
import linearity  # noqa: E402
from model import TRIM_MID, Parameters, Sample, endpoint_inl  # noqa: E402
from model.characterise import comparator_noise, comparator_offsets  # noqa: E402
from waves import cli, column, read_table, report  # noqa: E402

MSBS = 15
REFERENCE = 15
IDLE = -1
INCLUDES = ["benches/lib/drive_dc.spice", "benches/lib/dac_dc.spice"]

# Unit steps as (code, source on load A, trim code of every MSB). At full scale the trim sources of
# every MSB are turned off one at a time and then T3 alone comes back on, so each MSB's own sources
# are read from its output switch. The MSBs then go off from full scale down, the first MSB and the
# reference take load A in turn at code 0, and last the binary bits come on one at a time up to 15.
MID = TRIM_MID
TRIM_CODES = (7, 3, 1, 0)
UNIT_STEPS = ([(16 * MSBS, IDLE, trim) for trim in TRIM_CODES]
              + [(16 * (MSBS - step), IDLE, MID) for step in range(MSBS)]
              + [(0, IDLE, MID), (0, 0, MID), (0, IDLE, MID), (0, REFERENCE, MID), (0, IDLE, MID), (1, IDLE, MID),
                 (3, IDLE, MID), (7, IDLE, MID), (15, IDLE, MID)])
MSB0_ON_A = UNIT_STEPS.index((0, 0, MID))
REFERENCE_ON_A = UNIT_STEPS.index((0, REFERENCE, MID))
FULL_SCALE_AT = {trim: UNIT_STEPS.index((16 * MSBS, IDLE, trim)) for trim in TRIM_CODES + (MID,)}

# Each DC sweep visits every state twice and reads the second visit. At a new point ngspice starts
# Newton from the last two points extrapolated, so after a step that turned one source on it starts
# the next step with that source's gates driven past the rails. A repeated state stops the
# extrapolation: the step after it starts from the solution itself. At ff, 85 C (sample 1) the code
# sweep took 10,567 Newton iterations instead of 33,817 with the repeat, both with the shunts below.
VISITS = 2

# The output switch of each MSB carries exactly that MSB's current into SUM.
SWITCH_CURRENT = "@m.xdac.xcore.xarray.xmsb{msb}.xm3.msky130_fd_pr__nfet_01v8[id]"
TRIM_SUM_TOLERANCE = 0.01    # LSB, the trim sources of all MSBs against the output
TRIM_SUM_SHARE = 0.002       # of the output's change, for the loss seen at 85 C


def sweep_order():
    """Every code once, ordered so that each step turns exactly one source on or off. The binary
    bits walk a Gray code inside each MSB level and walk it backwards in the next level."""
    order = []
    for level in range(MSBS + 1):
        for index in range(16):
            gray = index ^ (index >> 1)
            order.append(16 * level + (gray ^ 8 if level % 2 else gray))
    return order


def lookup(name, node, values):
    """A behavioural source that maps the sweep index on node step to values[index]."""
    pairs = [f"{index}, {value}" for index, value in enumerate(values)]
    lines = [f"B{name} {node} 0 V = pwl(v(step),"]
    for start in range(0, len(pairs), 12):
        tail = ")" if start + 12 >= len(pairs) else ","
        lines.append("+ " + ", ".join(pairs[start:start + 12]) + tail)
    return lines


def repeated(values):
    return [value for value in values for _ in range(VISITS)]


def second_visits(table, count):
    """The rows of TABLE at the last visit of each of COUNT states."""
    index = [round(value) for value in column(table, "v-sweep")]
    if index != list(range(VISITS * count)):
        raise MeasureError("the sweep did not cover every step")
    return {name: values[VISITS - 1::VISITS] for name, values in table.items()}


def driver_shunts():
    """100 MOhm from the pull-down node of each gate of every sol_drv to VSS. Each gate is pulled
    down through a long device in series with three parallel ones, so that it falls only once
    another gate is up, and the node between them (F11 to F14) sits between off devices whenever
    its gate is high. At ff, 85 C Newton lost those nodes at most steps of a binary bit, and each such
    point fell back to gmin stepping: 116 of the 256 codes of sample 1, 60,512 iterations. With the
    shunts the same sweep took 33,817 iterations. A shunt carries no more than the off devices'
    leakage, and with the shunts alone no current of the ff or tt sample-1 sweeps moved by more than
    1.1 nA (4e-5 LSB). 1 GOhm and 10 GOhm left more points to gmin stepping."""
    text = (ROOT / "spice" / "sol_array.spice").read_text()
    drivers = re.findall(r"^(X\S+) .* sol_drv\s*$", text, re.MULTILINE)
    if len(drivers) != MSBS + 5:
        raise MeasureError(f"found {len(drivers)} sol_drv instances in sol_array, expected {MSBS + 5}")
    # A shunt on a node name that the driver no longer has would hang on a node of its own.
    driver_nodes = set((ROOT / "spice" / "sol_drv.spice").read_text().split())
    missing = [f"F{gate}" for gate in range(11, 15) if f"F{gate}" not in driver_nodes]
    if missing:
        raise MeasureError(f"sol_drv has no node {', '.join(missing)} for the convergence shunts")
    lines = ["* CONVERGENCE SHUNTS"]
    for driver in drivers:
        lines += [f"Rshunt_{driver}_f{gate} xdac.xcore.xarray.{driver.lower()}.f{gate} 0 1e8" for gate in range(11, 15)]
    return lines


def step_sources(codes, load_a, trims=None):
    """The sweep index and the logic stand-in's control inputs. Every MSB follows one trim lookup
    when TRIMS is given, and otherwise sits at trim code 8 until altered."""
    lines = ["* STEPPED CONTROLS", "Vstep step 0 0"]
    lines += lookup("code", "code", codes)
    lines += lookup("sela", "selidxa", load_a) if load_a else ["Vsela selidxa 0 -1"]
    lines += ["Vselb selidxb 0 -1"]
    if trims:
        lines += lookup("tc0", "tc0", trims) + [f"Btc{index} tc{index} 0 V = v(tc0)" for index in range(1, MSBS)]
    else:
        lines += [f"Vtc{index} tc{index} 0 8" for index in range(MSBS)]
    return lines


def unit_currents(table):
    """Each MSB's current at trim code 8 (its step in the staircase, so at its own SUM voltage), the
    binary sources, the output at code 0, and each MSB's four trim sources from its output switch at
    full scale, one row an MSB."""
    outputs = column(table, "i_out")
    by_code = {code: current for (code, load, trim), current in zip(UNIT_STEPS, outputs)
               if load == IDLE and trim == MID}
    msbs = [by_code[16 * (msb + 1)] - by_code[16 * msb] for msb in range(MSBS)]
    binary = [by_code[1] - by_code[0], by_code[3] - by_code[1], by_code[7] - by_code[3], by_code[15] - by_code[7]]

    # T0 to T3 as codes 1 - 0, 3 - 1, 7 - 3 and 8 - 0
    pairs = [(1, 0), (3, 1), (7, 3), (MID, 0)]
    trims = []
    for msb in range(MSBS):
        switch = column(table, f"msb{msb}")
        trims.append([switch[FULL_SCALE_AT[high]] - switch[FULL_SCALE_AT[low]] for high, low in pairs])

    # The switches must account for the whole output, or the wrong devices were read. At 85 C the
    # output moves up to 0.06 % less than the switches carry, while a misread switch is off by about
    # a fifteenth of the sum.
    lsb = sum(binary) / 15
    for bit, (high, low) in enumerate(pairs):
        change = outputs[FULL_SCALE_AT[high]] - outputs[FULL_SCALE_AT[low]]
        found = sum(row[bit] for row in trims)
        if abs(found - change) > max(TRIM_SUM_TOLERANCE * lsb, TRIM_SUM_SHARE * abs(change)):
            raise MeasureError(f"trim source T{bit}: the MSB switches add up to {found / lsb:.4f} LSB, "
                               f"the output moved by {change / lsb:.4f} LSB")
    return msbs, binary, by_code[0], trims


def model_sample(msbs, binary, zero, trims, reference, offset, noise):
    """The model of this sample: its measured sources with each MSB's own trim sources, and the
    comparator's offset and noise. The MSB currents are steps of the staircase, so they already
    carry SUM's movement, and the model adds none."""
    lsb = sum(binary) / 15
    weights = np.mean(trims, axis=0) / lsb
    parameters = Parameters(lsb=lsb, trim_weights=tuple(weights), noise_rms=noise, offset_sigma=0.0, keeper=zero)
    return Sample.from_currents(parameters, msbs, binary, reference, offset, trims)


def moved_codes(trims):
    return int(np.count_nonzero(np.asarray(trims) != MID))


def iterations(output):
    """Newton iterations of the run so far, from the last rusage line."""
    counts = re.findall(r"^Total iterations\s*=\s*(\d+)", output, re.MULTILINE)
    if not counts:
        raise MeasureError("ngspice printed no iteration count")
    return int(counts[-1])


def options():
    """KLU; no direct Newton attempt before gmin stepping, because where a warm-started point fails
    a direct attempt from scratch fails as well; and 10 GOhm from every node to ground.

    Without the shunt, Newton from the previous code failed at 148 of the 256 points of an ss sweep,
    each then taking about 600 iterations of gmin stepping. Shunting the nodes of each block in turn
    traced it to the gates of the calibration switches (G_CALA, G_CALB of sol_drv): their pull-down
    runs through the make-before-break interlock, so while Newton moves the output and dump gates of
    a changing bit those gates lose their path to VSS within the iteration. With the shunt, 22 points
    fall back and the ss sweep takes 140 s instead of 677 s; the INL of every code moved by at most
    0.0003 LSB and no current by more than 0.16 uA (ss sample 1, same deck with and without)."""
    return solver_options() + ["option noopiter", "option rshunt=1e10"]


def temperature(value):
    """Control lines that move the run to another temperature; none keeps the corner's own."""
    return [] if value is None else [f"option temp={value}"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--search-temp", type=float, help="temperature of the trim search in C (default: the corner's)")
    parser.add_argument("--sweep-temp", type=float, help="temperature of the code sweep in C (default: the corner's)")
    args = parser.parse_args(argv)

    vdd = float(environment("SIGNOFF_VDD"))
    vhh = float(environment("SIGNOFF_VHH"))

    units_body = header_lines(INCLUDES) + dc_sources(vdd, vhh, controls=False)
    unit_codes, unit_loads, unit_trims = (repeated(values) for values in zip(*UNIT_STEPS))
    units_body += step_sources(unit_codes, unit_loads, unit_trims) + driver_shunts() + warm_start()
    control = options() + temperature(args.search_temp)
    switches = [SWITCH_CURRENT.format(msb=msb) for msb in range(MSBS)]
    control += ["save i(v.xlaser.vdrop) v(xdac.xcore.cala) v(vdd) " + " ".join(switches),
                f"dc Vstep 0 {VISITS * len(UNIT_STEPS) - 1} 1", "rusage totiter", "let i_out = i(v.xlaser.vdrop)",
                "let va = v(xdac.xcore.cala)", "let vd = v(vdd)"]
    control += [f"let msb{msb} = {switch}" for msb, switch in enumerate(switches)]
    control += ["set wr_singlescale", "set wr_vecnames",
                "wrdata units.txt i_out va vd " + " ".join(f"msb{msb}" for msb in range(MSBS))]
    output = run("units", "inl: unit currents, every MSB's trim sources, and the reference against the first MSB",
                 units_body, control)
    table = second_visits(read_table(f"{environment('SIGNOFF_DIR')}/units.txt"), len(UNIT_STEPS))
    msbs, binary, zero, trim_sources = unit_currents(table)
    unit_lsb = sum(binary) / 15
    loads, supplies = column(table, "va"), column(table, "vd")
    msb0_on_a = loads[MSB0_ON_A]
    reference_on_a = loads[REFERENCE_ON_A]
    supply = supplies[MSB0_ON_A]
    reference = msbs[0] * (supply - reference_on_a) / (supply - msb0_on_a)
    report("reference_lsb", reference / unit_lsb)
    spread = np.std(trim_sources, axis=0, ddof=1) / unit_lsb
    report("trim_t3_sigma_lsb", float(spread[3]))
    report("units_iterations", iterations(output))

    # MODEL TRIMS
    # The comparator is a lone sol_cmp under the same seed, so its offset is a draw from this
    # corner's spread rather than the offset of the comparator inside the DAC netlist.
    offset = comparator_offsets(vdd, 1, setup=temperature(args.search_temp))[0]
    noise, _ = comparator_noise(vdd, setup=temperature(args.search_temp))
    report("comparator_offset_lsb", offset / unit_lsb)
    report("comparator_noise_lsb", noise / unit_lsb)
    sample = model_sample(msbs, binary, zero, trim_sources, reference, offset, noise)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    trims = sample.calibrate(np.random.default_rng(seed))
    print("# trims " + " ".join(str(trim) for trim in trims))
    report("moved_codes", moved_codes(trims))

    # BEFORE CALIBRATION
    # The staircase at trim code 8 gives the transistors' INL at the 16 MSB levels, against the line
    # through codes 0 and 240; the model gives it at every code.
    levels = np.concatenate([[0.0], np.cumsum(msbs)])
    level_errors, _ = endpoint_inl(levels)
    report("untrimmed_levels_inl_lsb", 16 * float(np.max(np.abs(level_errors))))
    untrimmed, _ = endpoint_inl(sample.currents(np.full(MSBS, MID)))
    report("model_untrimmed_inl_lsb", float(np.max(np.abs(untrimmed))))

    # The sweep is its own ngspice run of the same netlist, so it repeats the unit sweep's first
    # MSB on load A as an operating point of its own, a check that the mismatch draw is the same.
    order = sweep_order()
    body = header_lines(INCLUDES) + dc_sources(vdd, vhh, controls=False) + step_sources(repeated(order), None)
    body += driver_shunts() + warm_start()
    sweep = options() + temperature(args.search_temp)
    sweep += ["alter Vsela dc = 0", "op", "let va = v(xdac.xcore.cala)", "let vd = v(vdd)",
              "echo \"repeat $&va $&vd\""]
    sweep += temperature(args.sweep_temp)
    sweep += ["alter Vsela dc = -1"] + [f"alter Vtc{msb} dc = {trim}" for msb, trim in enumerate(trims)]
    sweep += [f"dc Vstep 0 {VISITS * len(order) - 1} 1", "rusage totiter", "let i_out = i(v.xlaser.vdrop)",
              "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt i_out"]
    output = run("sweep", "inl: DC sweep of every code with the searched trims", body, sweep)
    report("sweep_iterations", iterations(output))

    difference = abs(points(output, "repeat", 1, 2)[0][0] - msb0_on_a)
    report("draw_repeat_uv", difference * 1e6)
    if difference > 50e-6:
        raise MeasureError(f"the mismatch draw did not repeat between runs: load A differs by {difference:g} V")

    table = second_visits(read_table(f"{environment('SIGNOFF_DIR')}/sweep.txt"), len(order))
    rows = sorted(zip(order, column(table, "i_out")))
    codes = [code for code, _ in rows]
    currents = [current for _, current in rows]
    if codes != list(range(256)):
        raise MeasureError("the sweep did not cover codes 0 to 255 once each")
    lsb, errors = linearity.endpoint_errors(codes, currents)
    index, value = linearity.worst(errors)
    steps = linearity.dnl(currents, lsb)
    step_index, step = linearity.worst(steps)
    predicted, _ = endpoint_inl(sample.currents(trims))
    difference = np.abs(predicted - np.array(errors))
    report("inl_lsb", abs(value))
    report("model_inl_lsb", float(np.max(np.abs(predicted))))
    report("model_err_lsb", float(np.max(difference)))
    report("model_err_code", int(np.argmax(difference)))
    with open(f"{environment('SIGNOFF_DIR')}/inl_codes.txt", "w") as handle:
        handle.write("code measured_lsb model_lsb model_untrimmed_lsb\n")
        for code in range(256):
            handle.write(f"{code} {errors[code]:.6f} {predicted[code]:.6f} {untrimmed[code]:.6f}\n")
    report("inl_code", codes[index])
    report("dnl_lsb", abs(step))
    report("dnl_code", codes[step_index + 1])
    report("lsb_ua", lsb * 1e6)

    binary = currents[15] - currents[0]
    report("ref_err_lsb", (reference - binary * 16 / 15) / lsb)


if __name__ == "__main__":
    cli(main)
