"""Block simulations at the run's corner that give the model its figures. Each function writes its
own deck in the run folder through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs ngspice on it."""
import math
import re
import sys

from model.dac import MSBS

BENCHES = __import__("pathlib").Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "measure"))

from runspice import MeasureError, header_lines, run  # noqa: E402

LOAD_CURRENT = 500e-6        # one MSB into one load during calibration
BISECTION_BOUND = 20e-6      # A of load imbalance either way
BISECTION_STEPS = 13         # 5 nA resolution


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

    offsets = {}
    for match in re.finditer(r"^offset (\d+) (\S+)$", output, re.MULTILINE):
        offsets[int(match.group(1))] = float(match.group(2))
    if sorted(offsets) != list(range(count)):
        raise MeasureError(f"{name}: expected {count} offsets, read {len(offsets)}")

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
    drop = _single(output, "drop", name)
    total = _single(output, "total", name)
    if drop <= 0 or total <= 0 or math.isnan(total):
        raise MeasureError(f"{name}: load drop {drop:g} V or noise {total:g} V is not positive")
    load = drop / LOAD_CURRENT
    return total / load, load


def _single(output, tag, name):
    found = re.findall(rf"^{tag} (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name}: expected one '{tag}' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasureError(f"{name}: garbled '{tag}' line: {found[0]}") from error


__all__ = ["MSBS", "comparator_offsets", "comparator_noise"]
