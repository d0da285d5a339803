"""Deck assembly and ngspice runs for the command benches."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "measure"))

from waves import MeasureError  # noqa: E402

UPPER_LEVELS = ["spice/sol_array.spice", "spice/soltrack.spice", "benches/lib/laser.spice",
                "benches/lib/reference.spice"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def header_lines(extra_includes):
    """The corner's header and cells from signoff, then our upper levels inlined with $ROOT resolved."""
    lines = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    for path in UPPER_LEVELS + list(extra_includes):
        try:
            text = (ROOT / path).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
        lines.append(text.replace("$ROOT", str(ROOT)))
    return lines


def warm_start():
    """An event-driven instance tied to VDD, so that each DC point starts from the one before.
    Under the HSPICE compatibility mode of signoff's start-up file, ngspice solves every point of
    a purely analog DC sweep from scratch, about 400 Newton iterations a point here. With an
    event-driven instance present it warm-starts each point, and this one never changes state."""
    return ["* WARM START", "Awarm [vdd] [warm] warm", ".model warm adc_bridge(in_low=0.5 in_high=1.0)"]


def run(name, title, body, control):
    """Write NAME.sp in the run folder, run ngspice on it, return its output."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title] + body + [".control", "set num_threads=1"] + control + [".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}); see {name}.log")
    failure = reported_failure(result.stdout + result.stderr)
    if failure:
        raise MeasureError(f"ngspice reported a failure in {name}: {failure}")
    return result.stdout


def reported_failure(log):
    """The first error or load message of an ngspice log. ngspice exits 0 when a d_cosim library
    fails to load, so its messages are read too."""
    for line in log.splitlines():
        if re.search(r"\berror\b|failed to load", line, re.IGNORECASE) and "error(s)" not in line.lower():
            return line.strip()
    return None


def points(output, tag, count, width):
    """Rows printed as 'TAG value value ...', checked for number and shape."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise MeasureError(f"garbled {tag} line: {line}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise MeasureError(f"garbled {tag} line: {line}") from error
    if len(rows) != count:
        raise MeasureError(f"expected {count} {tag} lines, found {len(rows)}")
    return rows


def solver_options():
    """KLU halves the time of the whole-DAC DC sweeps."""
    return ["option klu"]


def dc_sources(vdd, vhh, controls=True):
    """Supplies, reference current, laser and the DC logic stand-in around dac_dc.

    Without controls the caller drives the nodes code, selidxa, selidxb and tc0 to tc14 itself."""
    lines = [
        "* SUPPLIES AND REFERENCE",
        f"Vdd vdd 0 {vdd}",
        f"Vhh vhh 0 {vhh}",
        f"Vref ref_s 0 {vdd}",
        "Xreference ref_s iref 0 reference",
        "",
    ]
    if controls:
        lines += ["* CONTROLS", "Vcode code 0 0", "Vsela selidxa 0 -1", "Vselb selidxb 0 -1"]
        lines += [f"Vtc{i} tc{i} 0 8" for i in range(15)]
    lines += [
        "",
        "* LOAD AND DAC",
        "Xlaser vhh out 0 laser",
        "Xdac vdd vhh 0 out iref code selidxa selidxb " + " ".join(f"tc{i}" for i in range(15)) + " dec dac_dc",
    ]
    return lines
