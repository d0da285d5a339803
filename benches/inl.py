"""INL after calibration on transistors, with trims searched from the measured currents of this sample."""
import argparse
import sys

from runspice import MeasureError, ROOT, dc_sources, environment, header_lines, junction_fix, points, run

sys.path.insert(0, str(ROOT / "benches" / "measure"))
import linearity  # noqa: E402
from waves import report  # noqa: E402

MSBS = 15
REFERENCE = 15
BASIS = (0, 1, 2, 4, 8)
INCLUDES = ["benches/lib/drive_dc.spice", "benches/lib/dac_dc.spice"]
PROBE = "echo \"point {tag} $&va $&vb $&vd\""


def load_voltages():
    return ["let va = v(xdac.xcore.cala)", "let vb = v(xdac.xcore.calb)", "let vd = v(vdd)"]


def search_control():
    """Each MSB at the basis trim codes on load A with the reference on B, then swapped."""
    control = junction_fix("xdac.xcore.xstage")
    for msb in range(MSBS):
        for side, (a, b) in (("direct", (msb, REFERENCE)), ("swapped", (REFERENCE, msb))):
            control += [f"alter Vsela dc = {a}", f"alter Vselb dc = {b}"]
            for code in BASIS:
                control += [f"alter Vtc{msb} dc = {code}", "op"] + load_voltages()
                control.append(PROBE.format(tag="search"))
            control.append(f"alter Vtc{msb} dc = 8")
    return control


def superpose(basis_voltages):
    """Load voltage for every trim code from the codes 0, 1, 2, 4 and 8 alone."""
    base = basis_voltages[0]
    steps = [basis_voltages[k] - base for k in (1, 2, 3, 4)]
    return [base + sum(steps[bit] for bit in range(4) if code >> bit & 1) for code in range(16)]


def sar(larger_than_reference):
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        if not larger_than_reference(trial):
            code = trial
    return code


def search(rows):
    """The plan's direct and swapped searches with an ideal comparator, and their rounded average."""
    trims, ratios = [], []
    for msb in range(MSBS):
        direct = rows[(2 * msb) * len(BASIS):(2 * msb + 1) * len(BASIS)]
        swapped = rows[(2 * msb + 1) * len(BASIS):(2 * msb + 2) * len(BASIS)]
        msb_on_a = superpose([row[0] for row in direct])
        reference_on_b = sum(row[1] for row in direct) / len(direct)
        reference_on_a = sum(row[0] for row in swapped) / len(swapped)
        msb_on_b = superpose([row[1] for row in swapped])
        vdd = direct[0][2]

        code_direct = sar(lambda code: msb_on_a[code] < reference_on_b)
        code_swapped = sar(lambda code: reference_on_a >= msb_on_b[code])
        trim = (code_direct + code_swapped + 1) >> 1
        trims.append(trim)
        ratios.append((vdd - reference_on_a) / (vdd - msb_on_a[trim]))
    return trims, ratios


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

    output = run("search", "inl: unit currents on the comparator loads, basis trim codes", body,
                 temperature(args.search_temp) + search_control())
    rows = points(output, "point", MSBS * 2 * len(BASIS), 3)
    trims, ratios = search(rows)
    print("# trims " + " ".join(str(trim) for trim in trims))

    sweep = junction_fix("xdac.xcore.xstage") + temperature(args.search_temp)
    sweep += ["alter Vtc0 dc = 0", "alter Vsela dc = 0", "alter Vselb dc = 15", "op"] + load_voltages()
    sweep.append(PROBE.format(tag="repeat"))
    sweep += temperature(args.sweep_temp)
    sweep += ["alter Vsela dc = -1", "alter Vselb dc = -1"]
    sweep += [f"alter Vtc{msb} dc = {trim}" for msb, trim in enumerate(trims)]
    sweep += ["dc Vcode 0 255 1", "let i_out = i(v.xlaser.vdrop)", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt i_out"]
    output = run("sweep", "inl: DC sweep of every code with the searched trims", body, sweep)

    repeat = points(output, "repeat", 1, 3)[0]
    difference = abs(repeat[0] - rows[0][0])
    report("draw_repeat_uv", difference * 1e6)
    if difference > 1e-6:
        raise MeasureError(f"the mismatch draw did not repeat between runs: load A differs by {difference:g} V")

    from waves import column, read_table
    table = read_table(f"{environment('SIGNOFF_DIR')}/sweep.txt")
    codes = [round(value) for value in column(table, "v-sweep")]
    currents = column(table, "i_out")
    if codes != list(range(256)):
        raise MeasureError("the sweep did not cover codes 0 to 255")
    lsb, errors = linearity.endpoint_errors(codes, currents)
    index, value = linearity.worst(errors)
    steps = linearity.dnl(currents, lsb)
    step_index, step = linearity.worst(steps)
    report("inl_lsb", abs(value))
    report("inl_code", codes[index])
    report("dnl_lsb", abs(step))
    report("dnl_code", codes[step_index + 1])
    report("lsb_ua", lsb * 1e6)

    msb0 = currents[16] - currents[0]
    binary = currents[15] - currents[0]
    reference = ratios[0] * msb0
    report("ref_err_lsb", (reference - binary * 16 / 15) / lsb)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
