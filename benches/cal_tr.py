"""Both searches of the first MSB on transistors, against the best code from a DC run of the same sample."""
import sys

from runspice import MeasureError, ROOT, dc_sources, environment, header_lines, solver_options, points, run, warm_start

sys.path.insert(0, str(ROOT / "benches" / "measure"))
from waves import cli, column, interpolate, read_table, report  # noqa: E402

TRANSIENT_INCLUDES = ["benches/lib/trim_store.spice", "benches/lib/dac_tr.spice"]
DC_INCLUDES = ["benches/lib/drive_dc.spice", "benches/lib/dac_dc.spice"]
CORE = "xdut.xdac.xcore"
LOGIC = "xdut.xdac"
SAVED = (["cala", "calb"], ["cmpck_l", "sela0_l", "sela1_l", "sela15_l", "selb0_l", "selb1_l", "selb15_l"]
         + [f"trim{bit}_l" for bit in range(8)])
STOP = 9.4e-6


def transient_body(vdd, vhh):
    return [
        "* SUPPLIES AND REFERENCE",
        f"Vdd vdd 0 {vdd}",
        f"Vhh vhh 0 {vhh}",
        f"Vref ref_s 0 {vdd}",
        "Xreference ref_s iref 0 reference",
        "Cref iref 0 1p",
        "",
        "* CLOCK, RESET AND CONTROL PINS",
        f"Vclk clk_s 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)",
        "Rclk clk_s clk 100",
        f"Vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 200n 0 200.5n {vdd})",
        "Rrst rst_s rst_n 1k",
        f"Ven en_s 0 {vdd}",
        "Ren en_s en 1k",
        "Rload trim_load 0 1k",
    ] + [f"Rcode{bit} code{bit} 0 1k" for bit in range(8)] + [
        "",
        "* LOAD AND DAC",
        "Xlaser vhh out 0 laser",
        "Xdut vdd vhh 0 out iref clk rst_n en trim_load " + " ".join(f"code{bit}" for bit in range(8))
        + " done dac_tr",
        ".save " + " ".join(f"v({CORE}.{node})" for node in SAVED[0])
        + " " + " ".join(f"v({LOGIC}.{node})" for node in SAVED[1]),
    ]


def first_rise(times, values, threshold, after=0.0):
    for k in range(1, len(times)):
        if times[k] > after and values[k - 1] < threshold <= values[k]:
            return times[k]
    return None


def last_rise(times, values, threshold, before):
    found = None
    for k in range(1, len(times)):
        if times[k] >= before:
            break
        if values[k - 1] < threshold <= values[k]:
            found = times[k]
    return found


def code_at(table, bits, at, threshold):
    times = column(table, "time")
    return sum(1 << k for k, name in enumerate(bits) if interpolate(times, column(table, name), at) > threshold)


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    vhh = float(environment("SIGNOFF_VHH"))
    half = vdd / 2

    # TRANSIENT CALIBRATION
    names = [f"v({CORE}.{node})" for node in SAVED[0]] + [f"v({LOGIC}.{node})" for node in SAVED[1]]
    aliases = [f"let {node} = {name}" for node, name in zip(SAVED[0] + SAVED[1], names)]
    control = solver_options() + [f"tran 0.2n {STOP} 0 2.5n"] + aliases + ["set wr_singlescale", "set wr_vecnames",
                                                     "wrdata calibration.txt " + " ".join(SAVED[0] + SAVED[1])]
    body = header_lines(TRANSIENT_INCLUDES) + transient_body(vdd, vhh)
    run("calibration", "cal_tr: calibration of the first MSB on transistors", body, control)
    table = read_table(f"{environment('SIGNOFF_DIR')}/calibration.txt")
    times = column(table, "time")

    direct_start = first_rise(times, column(table, "sela0_l"), half)
    next_msb = first_rise(times, column(table, "sela1_l"), half)
    if direct_start is None or next_msb is None:
        raise MeasureError("the first MSB's searches did not both run within the transient")
    swap = first_rise(times, column(table, "selb0_l"), half, after=direct_start)
    if swap is None or not direct_start < swap < next_msb:
        raise MeasureError("the first MSB was never swapped onto load B")
    stored = code_at(table, [f"trim{bit}_l" for bit in range(4)], next_msb + 20e-9, half)
    report("stored_code", stored)
    report("search_us", (next_msb - direct_start) * 1e6)

    # STATE FOR THE DRAW CHECK
    check = last_rise(times, column(table, "cmpck_l"), half, STOP)
    if check is None or check < next_msb:
        raise MeasureError("no comparator decision after the first MSB was stored")
    check -= 2e-9
    trial = code_at(table, [f"trim{bit}_l" for bit in range(4, 8)], check, half)
    on_a = [index for index, node in ((0, "sela0_l"), (1, "sela1_l"), (15, "sela15_l"))
            if interpolate(times, column(table, node), check) > half]
    on_b = [index for index, node in ((0, "selb0_l"), (1, "selb1_l"), (15, "selb15_l"))
            if interpolate(times, column(table, node), check) > half]
    if len(on_a) != 1 or len(on_b) != 1:
        raise MeasureError(f"unexpected steering at {check:g} s: A {on_a}, B {on_b}")
    expected = (interpolate(times, column(table, "cala"), check), interpolate(times, column(table, "calb"), check))

    # DC RUN OF THE SAME SAMPLE
    probe = ["let va = v(xdac.xcore.cala)", "let vb = v(xdac.xcore.calb)", "let vd = v(vdd)",
             "let il = i(v.xlaser.vdrop)", "let idd = -i(Vdd)"]
    echo = "echo \"{tag} $&va $&vb $&vd $&il $&idd\""
    control = solver_options() + [f"alter Vtc0 dc = {stored}", f"alter Vtc1 dc = {trial}",
               f"alter Vsela dc = {on_a[0]}", f"alter Vselb dc = {on_b[0]}", "op"] + probe + [echo.format(tag="repeat")]
    control += ["alter Vtc1 dc = 8", "alter Vsela dc = 15", "alter Vselb dc = -1", "op"] + probe
    control.append(echo.format(tag="reference"))
    control += ["alter Vsela dc = 0", "dc Vtc0 0 15 1", "let va = v(xdac.xcore.cala)", "set wr_singlescale",
                "set wr_vecnames", "wrdata msb.txt va"]
    control += [f"alter Vtc0 dc = {stored}", "op"] + probe + [echo.format(tag="load")]
    control += ["alter Vsela dc = -1", "alter Vcode dc = 16", "op"] + probe + [echo.format(tag="sum")]
    output = run("dc", "cal_tr: the first MSB against the reference on one load, DC", header_lines(DC_INCLUDES)
                 + dc_sources(vdd, vhh) + warm_start(), control)

    repeat = points(output, "repeat", 1, 5)[0]
    drift = max(abs(repeat[0] - expected[0]), abs(repeat[1] - expected[1]))
    report("draw_repeat_mv", drift * 1e3)
    if drift > 1e-3:
        raise MeasureError(f"the DC run does not repeat the transient's loads ({drift * 1e3:.3f} mV apart)")

    reference = points(output, "reference", 1, 5)[0][0]
    sweep = read_table(f"{environment('SIGNOFF_DIR')}/msb.txt")
    if [round(value) for value in column(sweep, "v-sweep")] != list(range(16)):
        raise MeasureError("the trim sweep of the first MSB did not cover codes 0 to 15")
    msb = column(sweep, "va")
    best = min(range(16), key=lambda code: abs(msb[code] - reference))
    report("best_code", best)
    report("code_err", abs(stored - best))

    load = points(output, "load", 1, 5)[0]
    to_sum = points(output, "sum", 1, 5)[0]
    report("i_load_ua", (load[4] - to_sum[4]) * 1e6)
    report("i_sum_ua", (to_sum[3] - load[3]) * 1e6)


if __name__ == "__main__":
    cli(main)
