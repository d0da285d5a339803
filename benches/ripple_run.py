"""Runs a ripple deck twice, with and without the ripple, and compares the laser currents.

Each run is its own ngspice process, because a reset does not restart the d_cosim logic."""
import argparse
import pathlib
import subprocess
import sys

from runspice import MeasureError, ROOT, environment

sys.path.insert(0, str(ROOT / "benches" / "measure"))
import ripple  # noqa: E402
from waves import cli  # noqa: E402


def deck_text(template, amplitude, frequency):
    lines = template.read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError(f"{template} does not end with .end")
    body = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    return "\n".join([lines[0]] + body + lines[1:-1] + [f".param ripple={amplitude}", f".param f_ripple={frequency}",
                                                       ".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="ripple deck that writes ripple.txt with the laser current i_out")
    parser.add_argument("--amplitude", type=float, required=True, help="ripple amplitude in V")
    parser.add_argument("--start", type=float, default=0.8e-6, help="start of the ripple in s")
    args = parser.parse_args(argv)

    frequency = float(environment("SIGNOFF_F_RIPPLE"))
    template = ROOT / args.deck
    tables = {}
    for name, amplitude in (("quiet", 0.0), ("rippled", args.amplitude)):
        folder = pathlib.Path(environment("SIGNOFF_DIR")) / name
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(deck_text(template, amplitude, frequency))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not (folder / "ripple.txt").exists():
            raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode}); see its run.log")
        tables[name] = folder / "ripple.txt"

    ripple.main([str(tables["quiet"]), str(tables["rippled"]), "--start", str(args.start),
                 "--frequency", str(frequency)])


if __name__ == "__main__":
    cli(main)
