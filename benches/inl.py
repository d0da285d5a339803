"""INL after calibration on transistors, with trims searched from the measured currents of this sample."""
import argparse
import math
import sys

from runspice import MeasureError, ROOT, dc_sources, environment, header_lines, solver_options, points, run

sys.path.insert(0, str(ROOT / "benches" / "measure"))
import linearity  # noqa: E402
from waves import cli, column, read_table, report  # noqa: E402

MSBS = 15
REFERENCE = 15
INCLUDES = ["benches/lib/drive_dc.spice", "benches/lib/dac_dc.spice"]
# Codes of the unit sweep, from full scale down
UNIT_CODES = [16 * (MSBS - step) for step in range(MSBS)] + [15, 0]


def unit_sources():
    """One sweep variable walks the codes 240, 224, ... 16, 15 and 0 with every trim at 8."""
    step = "v(step)"
    lines = ["* UNIT STEPS", "Vstep step 0 0",
             f"Bcode code 0 V = {step} < {MSBS - 0.5} ? 16 * ({MSBS} - {step}) : ({step} < {MSBS + 0.5} ? 15 : 0)",
             "Vsela selidxa 0 -1", "Vselb selidxb 0 -1"]
    lines += [f"Vtc{index} tc{index} 0 8" for index in range(MSBS)]
    return lines


def unit_currents(outputs):
    """MSB currents at trim code 8 and the binary section's LSB from the laser current at UNIT_CODES."""
    by_code = dict(zip(UNIT_CODES, outputs))
    msbs = [by_code[16 * (msb + 1)] - by_code[16 * msb] for msb in range(MSBS)]
    lsb = (by_code[15] - by_code[0]) / 15
    return msbs, lsb


def search(msbs, reference, step):
    """The calibration's search with an ideal comparator: the largest trim code whose current is not
    above the reference, for trim sources of one nominal step each. Direct and swapped searches
    then agree, so their rounded average is the same code."""
    trims = []
    for current in msbs:
        code = 8 + math.floor((reference - current) / step + 1e-9)
        trims.append(min(15, max(0, code)))
    return trims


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
    body = header_lines(INCLUDES) + dc_sources(vdd, vhh)

    units_body = header_lines(INCLUDES) + dc_sources(vdd, vhh, controls=False) + unit_sources()
    control = solver_options() + temperature(args.search_temp)
    control += [f"dc Vstep 0 {len(UNIT_CODES) - 1} 1", "let i_out = i(v.xlaser.vdrop)", "set wr_singlescale",
                "set wr_vecnames", "wrdata units.txt i_out"]
    control += [f"alter Vstep dc = {len(UNIT_CODES) - 1}", "alter Vsela dc = 0", "op", "let va = v(xdac.xcore.cala)", "let vd = v(vdd)",
                "echo \"msb0_on_a $&va $&vd\"", "alter Vsela dc = 15", "op", "let va = v(xdac.xcore.cala)",
                "let vd = v(vdd)", "echo \"reference_on_a $&va $&vd\""]
    output = run("units", "inl: unit currents at trim code 8 and the reference against the first MSB", units_body,
                 control)
    table = read_table(f"{environment('SIGNOFF_DIR')}/units.txt")
    if [round(value) for value in column(table, "v-sweep")] != list(range(len(UNIT_CODES))):
        raise MeasureError("the unit sweep did not cover every step")
    msbs, unit_lsb = unit_currents(column(table, "i_out"))
    msb0_on_a = points(output, "msb0_on_a", 1, 2)[0]
    reference_on_a = points(output, "reference_on_a", 1, 2)[0]
    reference = msbs[0] * (msb0_on_a[1] - reference_on_a[0]) / (msb0_on_a[1] - msb0_on_a[0])
    trims = search(msbs, reference, unit_lsb / 4)
    print("# trims " + " ".join(str(trim) for trim in trims))
    report("reference_lsb", reference / unit_lsb)

    # The sweep is its own ngspice run of the same netlist, so it repeats the unit sweep's first
    # operating point as a check that the mismatch draw is the same.
    sweep = solver_options() + temperature(args.search_temp)
    sweep += ["alter Vsela dc = 0", "op", "let va = v(xdac.xcore.cala)", "let vd = v(vdd)",
              "echo \"repeat $&va $&vd\""]
    sweep += temperature(args.sweep_temp)
    sweep += ["alter Vsela dc = -1"] + [f"alter Vtc{msb} dc = {trim}" for msb, trim in enumerate(trims)]
    sweep += ["dc Vcode 255 0 -1", "let i_out = i(v.xlaser.vdrop)", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt i_out"]
    output = run("sweep", "inl: DC sweep of every code with the searched trims", body, sweep)

    difference = abs(points(output, "repeat", 1, 2)[0][0] - msb0_on_a[0])
    report("draw_repeat_uv", difference * 1e6)
    if difference > 50e-6:
        raise MeasureError(f"the mismatch draw did not repeat between runs: load A differs by {difference:g} V")

    table = read_table(f"{environment('SIGNOFF_DIR')}/sweep.txt")
    rows = sorted(zip((round(value) for value in column(table, "v-sweep")), column(table, "i_out")))
    codes = [code for code, _ in rows]
    currents = [current for _, current in rows]
    if codes != list(range(256)):
        raise MeasureError("the sweep did not cover codes 0 to 255 once each")
    lsb, errors = linearity.endpoint_errors(codes, currents)
    index, value = linearity.worst(errors)
    steps = linearity.dnl(currents, lsb)
    step_index, step = linearity.worst(steps)
    report("inl_lsb", abs(value))
    report("inl_code", codes[index])
    report("dnl_lsb", abs(step))
    report("dnl_code", codes[step_index + 1])
    report("lsb_ua", lsb * 1e6)

    binary = currents[15] - currents[0]
    report("ref_err_lsb", (reference - binary * 16 / 15) / lsb)


if __name__ == "__main__":
    cli(main)
