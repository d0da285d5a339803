"""Block simulations at the run's corner that give the model its figures. Each function writes its
own deck in the run folder through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs ngspice on it."""
import math
import pathlib
import sys

from model.dac import MSBS

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "measure"))

from runspice import (MeasureError, dc_sources, environment, header_lines, points, run,  # noqa: E402
                      solver_options, warm_start)
from waves import column, read_table  # noqa: E402

LOAD_CURRENT = 500e-6        # one MSB into one load during calibration
BISECTION_BOUND = 20e-6      # A of load imbalance either way
BISECTION_STEPS = 10         # 39 nA, about 0.001 LSB
CONDUCTANCE_STEP = 0.1       # V


def comparator_offsets(vdd, count, name="comparator", setup=()):
    """Input offset of COUNT copies of sol_cmp, referred to the current into one load, by bisection
    on each copy's load imbalance. Positive means the comparator calls load A high too early, so it
    adds to load A's current. With mismatch on, each copy carries its own draw."""
    body = header_lines([]) + [
        "* CLOCK AND SUPPLY",
        f"Vdd vdd 0 {vdd}",
        f"Vck ckr 0 pulse(0 {vdd} 25n 0.2n 0.2n 49.6n 100n)",
        "Rck ckr ck 200",
        f"Ven en 0 {vdd}",
        "",
        "* COMPARATORS",
        "* Each load carries one MSB's current, as during calibration.",
    ]
    for index in range(count):
        body += [f".param idiff{index}=0",
                 f"Ia{index} cala{index} 0 {{{LOAD_CURRENT} + idiff{index} / 2}}",
                 f"Ib{index} calb{index} 0 {{{LOAD_CURRENT} - idiff{index} / 2}}",
                 f"X{index} vdd 0 cala{index} calb{index} ck en dec{index} sol_cmp",
                 f"Cdec{index} dec{index} 0 5f"]

    # BISECTION
    # DEC is high when more current enters CALA, so each copy's threshold is where its DEC changes.
    control = list(setup)
    for index in range(count):
        control += [f"let low{index} = -{BISECTION_BOUND}", f"let high{index} = {BISECTION_BOUND}"]
    control += ["let step = 0", f"while step < {BISECTION_STEPS}"]
    for index in range(count):
        control += [f"  let middle{index} = (low{index} + high{index}) / 2",
                    f"  alterparam idiff{index} = $&middle{index}"]
    control += ["  reset", "  tran 0.1n 200n", "  meas tran supply find v(vdd) at=190n"]
    for index in range(count):
        control += [f"  meas tran decision find v(dec{index}) at=190n",
                    "  if decision > supply / 2",
                    f"    let high{index} = middle{index}",
                    "  else",
                    f"    let low{index} = middle{index}",
                    "  end"]
    control += ["  let step = step + 1", "end"]
    for index in range(count):
        control += [f"let threshold = (low{index} + high{index}) / 2", f"echo \"offset {index} $&threshold\""]
    output = run(name, f"{name}: sol_cmp offset of {count} copies by bisection", body, control)

    offsets = {round(index): threshold for index, threshold in points(output, "offset", count, 2)}
    if sorted(offsets) != list(range(count)):
        raise MeasureError(f"{name}: the offsets of copies {sorted(offsets)} were read, expected 0 to {count - 1}")

    # A threshold at the bound means the copy never decided inside the range.
    values = []
    for index in range(count):
        threshold = offsets[index]
        if abs(threshold) > BISECTION_BOUND * (1 - 2.0 ** (1 - BISECTION_STEPS)):
            raise MeasureError(f"{name}: copy {index} did not decide within +/-{BISECTION_BOUND:g} A")
        values.append(-threshold)
    return values


def comparator_noise(vdd, name="comparator_noise", setup=()):
    """Noise across CALA and CALB in the reset phase, referred to the current into one load.

    This is an estimate from .noise. In reset the input pair carries no current, so it counts the
    loads' thermal noise over the input nodes' own bandwidth; the latch's noise during regeneration is
    left out, because ngspice has no periodic noise analysis."""
    body = header_lines([]) + [
        f"Vdd vdd 0 {vdd}",
        "Vck ck 0 0",
        f"Ven en 0 {vdd}",
        f"Ia cala 0 dc {LOAD_CURRENT} ac 1",
        f"Ib calb 0 {LOAD_CURRENT}",
        "X1 vdd 0 cala calb ck en dec sol_cmp",
        "Cdec dec 0 5f",
    ]
    control = list(setup) + ["op", "let drop = v(vdd) - v(cala)", "echo \"drop $&drop\"",
               "noise v(cala, calb) Ia dec 20 1 100g", "setplot noise2",
               "echo \"total $&onoise_total\""]
    output = run(name, f"{name}: sol_cmp input noise in reset from .noise", body, control)
    drop = points(output, "drop", 1, 1)[0][0]
    total = points(output, "total", 1, 1)[0][0]
    if drop <= 0 or total <= 0 or math.isnan(total):
        raise MeasureError(f"{name}: load drop {drop:g} V or noise {total:g} V is not positive")
    load = drop / LOAD_CURRENT
    return total / load, load


def array_copies(vdd, count, name="array_copies", node_voltage=0.8):
    """Sources of COUNT copies of sol_msb, sol_lsb and sol_ref under one sol_bias, each copy's
    outputs held at NODE_VOLTAGE by sources of their own. With mismatch on, each copy carries its
    own draw. Returns, in amperes, each copy's MSB without trims, its four trim sources, its four
    binary sources and its reference unit.

    Steps: 0 has every trim source off and every binary source dumped; step b + 1 turns on trim
    source b of every MSB and binary source b of every sol_lsb; step 5 repeats step 0 with the
    outputs 0.1 V higher, for the sources' output conductance."""
    body = header_lines([]) + [
        "* BIAS",
        f"Vdd vdd 0 {vdd}",
        f"Vref ref_s 0 {vdd}",
        "Xreference ref_s iref 0 reference",
        "Xbias vdd 0 iref vdd vbn vcn vsw irep sol_bias",
        "Vrep irep_s 0 0.7",
        "Rrep irep irep_s 1k",
        "",
        "* STEPPED CONTROLS",
        "Vstep step 0 0",
        "Voff off 0 0",
        f"Bhold hold 0 V = {node_voltage} + (v(step) > 4.5 ? {CONDUCTANCE_STEP} : 0)",
    ]
    for bit in range(4):
        body += [f"Btrim{bit} t{bit} 0 V = v(vdd) * (abs(v(step) - {bit + 1}) < 0.5 ? 1 : 0)",
                 f"Bout{bit} gout{bit} 0 V = v(vsw) * (abs(v(step) - {bit + 1}) < 0.5 ? 1 : 0)",
                 f"Bdump{bit} gdump{bit} 0 V = v(vsw) * (abs(v(step) - {bit + 1}) < 0.5 ? 0 : 1)"]
    body += ["", "* COPIES"]
    outs = " ".join(f"gout{bit}" for bit in (3, 2, 1, 0))
    dumps = " ".join(f"gdump{bit}" for bit in (3, 2, 1, 0))
    for index in range(count):
        body += [f"Vmsb{index} msb{index} hold 0",
                 f"Vlsb{index} lsb{index} hold 0",
                 f"Vcal{index} cal{index} hold 0",
                 f"Xmsb{index} msb{index} vdd off off vbn vcn vsw off off off t0 t1 t2 t3 0 sol_msb",
                 f"Xlsb{index} lsb{index} vdd vbn vcn {outs} {dumps} 0 sol_lsb",
                 f"Xref{index} vdd cal{index} off vbn vcn vsw off off 0 sol_ref"]
    columns = []
    for index in range(count):
        columns += [f"i(vmsb{index})", f"i(vlsb{index})", f"i(vcal{index})"]
    control = ["dc Vstep 0 5 1", "set wr_singlescale", "set wr_vecnames",
               "wrdata " + name + ".txt " + " ".join(columns)]
    run(name, f"{name}: unit, trim and binary sources of {count} copies", body, control)
    table = read_table(f"{environment('SIGNOFF_DIR')}/{name}.txt")
    if [round(value) for value in column(table, "v-sweep")] != list(range(6)):
        raise MeasureError(f"{name}: the step sweep did not cover steps 0 to 5")

    # A source's current flows out of its holding source's positive node, so it reads negative.
    msbs, trims, binary, references, conductances = [], [], [], [], []
    for index in range(count):
        msb = [-value for value in column(table, f"i(vmsb{index})")]
        lsb = [-value for value in column(table, f"i(vlsb{index})")]
        msbs.append(msb[0])
        trims.append([msb[bit + 1] - msb[0] for bit in range(4)])
        binary.append([lsb[bit + 1] - lsb[0] for bit in range(4)])
        references.append(-column(table, f"i(vcal{index})")[0])
        conductances.append((msb[5] - msb[0]) / msb[0] / CONDUCTANCE_STEP)
    return {"msb_fixed": msbs, "trims": trims, "binary": binary, "reference": references,
            "conductance": conductances}


def dac_staircase(vdd, vhh, name="dac_staircase"):
    """The whole DAC with the DC logic stand-in at trim code 8: the output and SUM at five codes."""
    codes = [16, 64, 128, 192, 255]
    body = header_lines(["benches/lib/drive_dc.spice", "benches/lib/dac_dc.spice"])
    body += dc_sources(vdd, vhh, controls=False)
    pairs = ", ".join(f"{index}, {code}" for index, code in enumerate(codes))
    body += ["Vstep step 0 0", f"Bcode code 0 V = pwl(v(step), {pairs})", "Vsela selidxa 0 -1", "Vselb selidxb 0 -1"]
    body += [f"Vtc{index} tc{index} 0 8" for index in range(MSBS)] + warm_start()
    control = solver_options() + ["option rshunt=1e10", f"dc Vstep 0 {len(codes) - 1} 1",
                                  "let i_out = i(v.xlaser.vdrop)", "let v_sum = v(xdac.xcore.sum)",
                                  "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt i_out v_sum"]
    run(name, f"{name}: output and SUM at each MSB level", body, control)
    table = read_table(f"{environment('SIGNOFF_DIR')}/{name}.txt")
    if [round(value) for value in column(table, "v-sweep")] != list(range(len(codes))):
        raise MeasureError(f"{name}: the code sweep did not cover every level")
    return {"codes": codes, "currents": column(table, "i_out"), "sums": column(table, "v_sum")}


def dac_small_signal(vdd, vhh, name="dac_small"):
    """The whole DAC at mid code, trim code 8: its coupling from VDD at 1 and 10 MHz (AC) and the
    noise current that it puts into the laser at 1 MHz (.noise, default solver because KLU breaks
    it)."""
    body = header_lines(["benches/lib/drive_dc.spice", "benches/lib/dac_dc.spice"])
    sources = dc_sources(vdd, vhh, controls=True)
    body += [line.replace(f"Vdd vdd 0 {vdd}", f"Vdd vdd 0 dc {vdd} ac 1").replace("Vcode code 0 0", "Vcode code 0 128")
             for line in sources]
    control = ["op",
               "ac lin 1 1meg 1meg", "let coupling = abs(i(v.xlaser.vdrop))", "echo \"coupling $&coupling\"",
               "ac lin 1 10meg 10meg", "let coupling = abs(i(v.xlaser.vdrop))", "echo \"coupling $&coupling\"",
               "noise v(xlaser.drop, out) Vdd lin 1 1meg 1meg", "let density = onoise_spectrum",
               "echo \"density $&density\""]
    output = run(name, f"{name}: supply coupling and output noise at mid code", body, control)
    coupling = [row[0] for row in points(output, "coupling", 2, 1)]
    density = points(output, "density", 1, 1)[0][0] / 5.0
    return {"coupling": coupling, "noise": density}
