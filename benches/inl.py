"""INL after calibration on transistors, with trims searched from the measured currents of this sample."""
import argparse
import sys

from runspice import MeasureError, ROOT, dc_sources, environment, header_lines, junction_fix, points, run

sys.path.insert(0, str(ROOT / "benches" / "measure"))
import linearity  # noqa: E402
from waves import column, read_table, report  # noqa: E402

MSBS = 15
REFERENCE = 15
BASIS = (0, 1, 2, 4, 8)
INCLUDES = ["benches/lib/drive_dc.spice", "benches/lib/dac_dc.spice"]


def search_sources():
    """One sweep variable walks every MSB through the basis codes, first on load A, then swapped.

    Step k: MSB k // 10; k % 10 below 5 puts the MSB on A and the reference on B; k % 5 picks
    the trim code 0, 1, 2, 4 or 8 for that MSB while every other MSB stays at 8."""
    msb = "floor(v(step) / 10 + 0.01)"
    rest = f"(v(step) - 10 * {msb})"
    side = f"floor({rest} / 5 + 0.01)"
    pick = f"({rest} - 5 * {side})"
    code = f"({pick} > 0.5 ? pow(2, {pick} - 1) : 0)"
    lines = ["* SEARCH STEPS", "Vstep step 0 0",
             f"Bsela selidxa 0 V = {side} < 0.5 ? {msb} : {REFERENCE}",
             f"Bselb selidxb 0 V = {side} < 0.5 ? {REFERENCE} : {msb}"]
    lines += [f"Btc{index} tc{index} 0 V = abs({msb} - {index}) < 0.5 ? {code} : 8" for index in range(MSBS)]
    return lines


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

    search_body = header_lines(INCLUDES) + dc_sources(vdd, vhh, controls=False) + search_sources()
    control = junction_fix("xdac.xcore.xstage") + temperature(args.search_temp)
    control += [f"dc Vstep 0 {MSBS * 2 * len(BASIS) - 1} 1", "let va = v(xdac.xcore.cala)", "let vb = v(xdac.xcore.calb)",
                "let vd = v(vdd)", "set wr_singlescale", "set wr_vecnames", "wrdata search.txt va vb vd"]
    run("search", "inl: unit currents on the comparator loads at the basis trim codes", search_body, control)
    table = read_table(f"{environment('SIGNOFF_DIR')}/search.txt")
    steps = [round(value) for value in column(table, "v-sweep")]
    if steps != list(range(MSBS * 2 * len(BASIS))):
        raise MeasureError("the search sweep did not cover every step")
    rows = list(zip(column(table, "va"), column(table, "vb"), column(table, "vd")))
    trims, ratios = search(rows)
    print("# trims " + " ".join(str(trim) for trim in trims))

    sweep = junction_fix("xdac.xcore.xstage") + temperature(args.search_temp)
    sweep += ["alter Vtc0 dc = 0", "alter Vsela dc = 0", "alter Vselb dc = 15", "op",
              "let va = v(xdac.xcore.cala)", "let vb = v(xdac.xcore.calb)", "let vd = v(vdd)",
              "echo \"repeat $&va $&vb $&vd\""]
    sweep += temperature(args.sweep_temp)
    sweep += ["alter Vsela dc = -1", "alter Vselb dc = -1"]
    sweep += [f"alter Vtc{msb} dc = {trim}" for msb, trim in enumerate(trims)]
    sweep += ["dc Vcode 0 255 1", "let i_out = i(v.xlaser.vdrop)", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt i_out"]
    output = run("sweep", "inl: DC sweep of every code with the searched trims", body, sweep)

    repeat = points(output, "repeat", 1, 3)[0]
    difference = abs(repeat[0] - rows[0][0])
    report("draw_repeat_uv", difference * 1e6)
    if difference > 50e-6:
        raise MeasureError(f"the mismatch draw did not repeat between runs: load A differs by {difference:g} V")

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
