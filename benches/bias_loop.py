"""Loop gain and phase margin of the follower loop that drives VBN in sol_bias, as signoff netlists it."""
import argparse
import cmath
import math
import pathlib
import re
import sys

from runspice import MeasureError, ROOT, environment, points, run, solver_options

sys.path.insert(0, str(ROOT / "benches" / "measure"))
from waves import cli, column, read_table, report  # noqa: E402

CELL = "sol_bias"
PROBED = "sol_bias_probed"
BREAK_PORT = "PROBE_GATE"
INCLUDES = ["spice/sol_array.spice", "benches/lib/laser.spice", "benches/lib/reference.spice"]
MSBS = 15
SWEEP = "ac dec 40 1k 10G"
SOLVERS = {"sparse": [], "klu": solver_options()}
SOLVER_SPREAD_DEG = 0.5


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def cell_lines(netlist, name):
    """The body of subcircuit NAME, from its .subckt line to its .ends."""
    lines = logical_lines(netlist)
    start = [k for k, line in enumerate(lines)
             if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", name]]
    if len(start) != 1:
        raise MeasureError(f"expected one .subckt {name} in the netlist, found {len(start)}")
    for end in range(start[0] + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return lines[start[0]:end + 1]
    raise MeasureError(f".subckt {name} has no .ends")


def probed_cell(netlist):
    """sol_bias with the follower's gate taken off IREF and brought out on a port of its own.

    The follower is found by its connections, not its name: the one MOS whose gate is IREF and
    whose drain or source is VBN."""
    lines = cell_lines(netlist, CELL)
    ports = lines[0].split()[2:]
    if "IREF" not in [port.upper() for port in ports] or "VBN" not in [port.upper() for port in ports]:
        raise MeasureError(f"{CELL} has no IREF or VBN port: {' '.join(ports)}")

    followers = []
    for index, line in enumerate(lines[1:-1], start=1):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith(("X", "M")):
            continue
        if not re.search(r"[np]fet", words[5], re.IGNORECASE):
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        if gate == "IREF" and "VBN" in (drain, source):
            followers.append(index)
    if len(followers) != 1:
        raise MeasureError(f"expected one MOS in {CELL} with its gate on IREF and VBN on its channel, "
                           f"found {len(followers)}")

    follower = lines[followers[0]].split()
    follower[2] = BREAK_PORT
    body = list(lines)
    body[0] = " ".join([".subckt", PROBED] + ports + [BREAK_PORT])
    body[followers[0]] = " ".join(follower)
    return ports, follower[0], body


def bench(ports, vdd, vhh):
    """The probed cell with its reference feed, the whole array at full scale, the stage and the laser."""
    nets = {"VDD": "vdd", "VSS": "0", "IREF": "iref", "EN": "en_buf", "VBN": "vbn", "VCN": "vcn", "VSW": "vsw",
            "IREP": "irep"}
    try:
        bias_nets = [nets[port.upper()] for port in ports]
    except KeyError as error:
        raise MeasureError(f"{CELL} has a port this bench does not know: {error}") from error

    therm = ["high"] * MSBS
    binary = ["high"] * 4
    select = ["low"] * 32
    # Every MSB at trim code 8, the middle of its range
    trim = ["high" if bit % 4 == 3 else "low" for bit in range(4 * MSBS)]

    return [
        "* SUPPLIES",
        f"Vdd vdd 0 {vdd}",
        f"Vhh vhh 0 {vhh}",
        "",
        "* REFERENCE CURRENT",
        f"Vref_supply ref_supply 0 {vdd}",
        "Xreference ref_supply iref 0 reference",
        "Cpin iref 0 1p",
        "",
        "* LOOP BROKEN AT THE FOLLOWER GATE",
        "Vprobe probe_gate iref dc 0 ac 1",
        "Iprobe 0 iref dc 0 ac 0",
        "",
        "* LOGIC LEVELS",
        "* Tied to sources of their own, because with every buffer input on the VDD node the operating",
        "* point fails to converge and ngspice falls back to a transient one.",
        f"Vhigh high 0 {vdd}",
        "Vlow low 0 0",
        "Xenable high 0 0 vdd vdd en_buf sky130_fd_sc_hd__buf_2",
        "Xclock low 0 0 vdd vdd ck_buf sky130_fd_sc_hd__buf_2",
        "",
        "* BIAS, ARRAY AT FULL SCALE, STAGE AND COMPARATOR",
        " ".join(["Xbias"] + bias_nets + ["probe_gate", PROBED]),
        " ".join(["Xarray sum cala calb vdd 0 vsw vbn vcn"] + therm + binary + select + trim + ["sol_array"]),
        "Xstage sum out vhh vdd irep 0 sol_stage",
        "Xlaser vhh out 0 laser",
        "Xcomparator vdd 0 cala calb ck_buf en_buf dec sol_cmp",
    ]


def control(solver):
    """Operating point, then Middlebrook's voltage and current injections in two AC runs."""
    lines = list(SOLVERS[solver])
    lines += [
        "op",
        "let iref_v = v(iref)",
        "let vbn_v = v(vbn)",
        "let vdd_v = v(vdd)",
        "echo \"point $&iref_v $&vbn_v $&vdd_v\"",
        "",
        "alter @vprobe[acmag] = 1",
        "alter @iprobe[acmag] = 0",
        SWEEP,
        "let voltage_gain = -v(iref) / v(probe_gate)",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        SWEEP,
        "let current_gain = (1 + i(vprobe)) / (-i(vprobe))",
        "let tv = ac1.voltage_gain",
        "let loop = (tv * current_gain - 1) / (tv + current_gain + 2)",
        "let loop_re = real(loop)",
        "let loop_im = imag(loop)",
        "let hz = real(frequency)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata loop_{solver}.txt hz loop_re loop_im",
    ]
    return lines


def unwrapped_degrees(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def margin(path):
    """Phase margin at every unity-gain crossing; the smallest one and its frequency."""
    table = read_table(path)
    hz = column(table, "hz")
    loop = [complex(re_part, im_part) for re_part, im_part in zip(column(table, "loop_re"), column(table, "loop_im"))]
    if len(hz) < 2 or any(b <= a for a, b in zip(hz, hz[1:])):
        raise MeasureError(f"{path}: frequencies missing or out of order")
    if loop[0].real <= 1:
        raise MeasureError(f"{path}: loop gain at {hz[0]:g} Hz is {loop[0]:.4g}, not a negative feedback loop above 1")

    phases = unwrapped_degrees(loop)
    magnitudes = [abs(value) for value in loop]
    crossings = []
    for k in range(1, len(hz)):
        if (magnitudes[k - 1] - 1) * (magnitudes[k] - 1) <= 0 and magnitudes[k - 1] != magnitudes[k]:
            share = math.log(magnitudes[k - 1]) / (math.log(magnitudes[k - 1]) - math.log(magnitudes[k]))
            frequency = hz[k - 1] * (hz[k] / hz[k - 1]) ** share
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            crossings.append((180 + phase, frequency))
    if not crossings:
        raise MeasureError(f"{path}: the loop gain never crosses unity between {hz[0]:g} and {hz[-1]:g} Hz")
    worst = min(crossings)
    return worst[0], worst[1], 20 * math.log10(magnitudes[0]), len(crossings)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--solver", choices=sorted(SOLVERS), action="append",
                        help="matrix solver of the AC runs; by default both, which must agree")
    args = parser.parse_args(argv)
    solvers = args.solver or ["sparse", "klu"]

    vdd = float(environment("SIGNOFF_VDD"))
    vhh = float(environment("SIGNOFF_VHH"))
    netlist_path = environment("SIGNOFF_NETLIST")
    try:
        netlist = pathlib.Path(netlist_path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist_path}: {error}") from error
    ports, follower, probed = probed_cell(netlist)

    body = [f".include {environment('SIGNOFF_HEADER')}", f".include {netlist_path}", ""] + probed + [""]
    for path in INCLUDES:
        try:
            body.append((ROOT / path).read_text().replace("$ROOT", str(ROOT)))
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
    body += bench(ports, vdd, vhh)

    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    results = {}
    for solver in solvers:
        output = run(f"loop_{solver}", f"bias_loop: VBN loop gain of {CELL} broken at the gate of {follower}, "
                     f"{solver} solver", body, control(solver))
        log = (folder / f"loop_{solver}.log").read_text()
        if "Transient op" in log:
            raise MeasureError(f"the operating point of loop_{solver} did not converge and became a transient one")
        results[solver] = (points(output, "point", 1, 3)[0], margin(folder / f"loop_{solver}.txt"))

    (iref_v, vbn_v, supply), (pm_deg, unity_hz, dc_db, count) = results[solvers[0]]
    spread = max(result[1][0] for result in results.values()) - min(result[1][0] for result in results.values())
    if spread > SOLVER_SPREAD_DEG:
        raise MeasureError(f"the phase margin depends on the solver: {spread:.3f} degrees apart over {solvers}")

    report("pm_deg", pm_deg)
    report("unity_mhz", unity_hz / 1e6)
    report("loop_dc_db", dc_db)
    report("crossings", count)
    report("iref_v", iref_v)
    report("iref_headroom_v", supply - iref_v)
    report("vbn_v", vbn_v)
    for solver in solvers[1:]:
        report(f"pm_{solver}_deg", results[solver][1][0])


if __name__ == "__main__":
    cli(main)
