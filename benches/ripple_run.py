"""Runs a ripple deck twice, with and without the ripple, and compares the laser currents.

Each run is its own ngspice process, because a reset does not restart the d_cosim logic."""
import argparse
import pathlib
import re
import subprocess
import sys

from runspice import MeasureError, ROOT, environment, reported_failure

sys.path.insert(0, str(ROOT / "benches" / "measure"))
import ripple  # noqa: E402
from waves import cli, column, interpolate, read_table  # noqa: E402

MID_CODE_MA = 4.0
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def inlined(line):
    """An include of the project inlined with $ROOT resolved, because the d_cosim model line inside
    soltrack.spice names its library through $ROOT too."""
    match = INCLUDE.match(line.strip())
    if not match:
        return [line.replace("$ROOT", str(ROOT))]
    try:
        text = (ROOT / match.group(1)).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {match.group(1)}: {error}") from error
    return text.replace("$ROOT", str(ROOT)).splitlines()


def deck_text(template, amplitude, frequency, start):
    lines = template.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError(f"{template} does not end with .end")
    body = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    for line in lines[1:-1]:
        body += inlined(line)
    parameters = [f".param ripple={amplitude}", f".param f_ripple={frequency}", f".param t_ripple={start}"]
    return "\n".join([lines[0]] + body + parameters + [".end", ""])


def checked_log(folder, result):
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0 or not (folder / "ripple.txt").exists():
        raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode}); see its run.log")
    failure = reported_failure(text)
    if failure:
        raise MeasureError(f"ngspice reported a failure in {folder}: {failure}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="ripple deck that writes ripple.txt with the laser current i_out")
    parser.add_argument("--amplitude", type=float, required=True, help="ripple amplitude in V")
    parser.add_argument("--start", type=float, default=1.5e-6, help="start of the ripple in s, given to the deck as t_ripple")
    args = parser.parse_args(argv)

    frequency = float(environment("SIGNOFF_F_RIPPLE"))
    template = ROOT / args.deck
    tables = {}
    for name, amplitude in (("quiet", 0.0), ("rippled", args.amplitude)):
        folder = pathlib.Path(environment("SIGNOFF_DIR")) / name
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(deck_text(template, amplitude, frequency, args.start))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        checked_log(folder, result)
        tables[name] = folder / "ripple.txt"

    # DAC ON AT MID CODE
    quiet = read_table(tables["quiet"])
    level = interpolate(column(quiet, "time"), column(quiet, "i_out"), args.start) * 1e3
    if abs(level / MID_CODE_MA - 1) > 0.1:
        raise MeasureError(f"the laser current is {level:.4g} mA when the ripple starts, not about {MID_CODE_MA} mA")

    ripple.main([str(tables["quiet"]), str(tables["rippled"]), "--start", str(args.start),
                 "--frequency", str(frequency)])


if __name__ == "__main__":
    cli(main)
